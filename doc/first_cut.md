# Sizes of the Gilbert mixer

These are the sizes in `design/gilbert_mixer/sizes.yaml`, chosen by hand before the tool sizes
anything. The first cut missed IIP3 (-13.4 dBm at tt against -10 dBm, `signoff run` on the first
cut's sizes, recorded with commit 3d15215) and carried 0.18 mA of quad current a side against
0.28 mA designed (first-cut run, commit 203abbc). The next version repaired the quad bias at its
cause and traded gain margin for IIP3 until both rows held at the seven corners on the schematic,
but its drawn core cost 1.07 dB of gain at ss_hot (split run, commit 18b26e8), which broke the gain
row. The version after it was re-sized for margin after extraction: a larger pair at more current,
a larger load drop and a bleeder replica that keeps the quad current near 370 uA, with the core
re-drawn to match. This version keeps that core and repairs the bias loop that sets VBP. The loop
answered node A's common mode at the conv tone spacing with a lag, which lifted one IM3 sideband and
left the other under the IIP3 row, and its amplifier's offset spread too far under mismatch (VBP
amplifier, below). The latest change moves the bias reference into the block: RREF, a strip of
the loads' kind, feeds the diode MB1 from VDDR, so that the gain and the loads' drop no longer follow
the poly sheet as they did with the benches' ideal 80 uA (Bias reference, below). `signoff run
signoff/gilbert_mixer.toml` runs the conv and dc benches on the
schematic netlist while `gilbert_mixer` has no layout, and `studies/postlayout/assemble.py` runs the
same decks on the block around the extracted core (Margin after extraction, below).

## Runs

Every figure below names the run that made it, by the short name of this table or by its command
and folder, and the commit of the tree it ran on. The design changed last at commit 4f65f94, which made the
bias reference inside the block, and the runs of that commit describe the present design. The runs
of commits 11afbec and 440d5c4 describe the design before it, biased by the benches' ideal 80 uA,
whose figures differ from the present ones by up to 0.22 dB of gain at the seven corners. Where only the commit that recorded a
figure of an earlier circuit is known, the text says so ("recorded with").

| Run | Command | Commit | Feeds |
|---|---|---|---|
| extracted block | `make views layout extraction` and `signoff run signoff/gilbert_mixer.toml` in a clean clone | f252489 | Extracted block |
| reference CI run | `bash .ci/run` on a clean clone, as the CI run below | 4f65f94 | conv and dc on the schematic at the ten corners |
| reference | `signoff sim signoff/gilbert_mixer.toml conv dc --schematic` with the crossing ff_hot_rc_high from `signoff/crossings.toml` (`build/a1`), `assemble.py` around the project's extraction of the core (`build/a1x`), the other crossings (`build/x2`, `build/x2x`), dc over 40 samples at tt (`build/dc40`) and the start-up probe (`build/startup`) | design of 4f65f94 | Bias reference |
| reference attempts | `studies/postlayout/attempt.sh` with the eleven corners and the decks of `build/a1` (`build/a2`, and `build/c2` with `SCHEMATIC=only`) | design of 4f65f94 with the attempt's edits | Bias reference |
| CI run | `bash .ci/run` on a clean clone, whose `signoff run signoff/gilbert_mixer.toml` writes `build/signoff/gilbert_mixer/report.json` | 440d5c4 | conv and dc on the schematic at the seven corners, the core's area and offset, the cubic hand check |
| pair probe | `ngspice -b studies/probes/pair_gm.spice` from the root, with the kit's spinit as start-up file | tree of 440d5c4 plus the probe | gm and current of M1, the bias nets and branch currents at tt |
| final | `signoff sim signoff/gilbert_mixer.toml conv dc --schematic -j 7 --out build/final/schematic`, then `assemble.py` into `build/final/extracted` | 11afbec | the block around the extracted core at the seven corners, and the decks that later runs of this commit read |
| final probes | the amplifier probe (`build/final/probe`), `loop_gain.py`, `settling.py` and the start-up probe | 11afbec | VBP amplifier, settling |
| final mismatch | conv and dc over 40 samples at tt (`build/final/conv40`, `build/final/dc40`) | 11afbec | Gain and IIP3 under mismatch |
| gates, floor | `assemble.py` on edited cores (`build/gates`) and at other steps (`build/final/schematicN`) | decks of 11afbec | RF gates, Numerical floor of conv |
| crossings | `signoff sim signoff/crossings.toml` and `assemble.py` (`build/crossings`) | 662cb1b | Crossings |
| loop attempts | `studies/postlayout/attempt.sh` with `SCHEMATIC=only LOOP=1 SAMPLES=40` | 860eb3f | The loop at the tone spacing |
| base | `signoff sim signoff/gilbert_mixer.toml conv dc --schematic --out build/base/schematic`, the loop held in `build/hold` | acc2c2f | the design before the loop repair |
| circuit attempts, split | `studies/postlayout/attempt.sh` (`build/screen`, `build/attempts`) and `assemble.py` on edited cores (`build/split`) | 18b26e8 | Margin after extraction |
| sizing attempts | `bash studies/sizing/run.sh ATTEMPT CORNER TEMP LEVEL` (`build/sizing`) | 3d15215 | Attempts |
| first-cut run | `benches/first_cut/run.sh` (`build/first_cut/mixer_lo_on_tt_27`) | 203abbc | the first cut's quad current and node A |

The schematic figures of the final run agree with those of the CI run to the digits given here.
Commands give today's paths. Before commit 34e1edf the studies lived under `benches/`, and the
first-cut scripts were removed in that commit.

## Circuit

The RF pair M1 and M2 has its sources on GND, as in Fig. 3 of "Low Noise And High Gain CMOS Down
Conversion Mixer" (section II) without the inductors. The bleeders M7 and M8 feed most of each pair
current into nodes A (SA) and B (SB), and the quad (M3 to M6) carries the rest to the loads. SA
and SB are ports for the tail-inductor option only, and they must be left unconnected in this
release, because node A carries the RF current and a capacitance of 100 fF on each port takes the
gain at ss_hot_rc_low under the 15 dB row. The IFP-drain devices are M3 and M5, the IFN-drain
devices M4 and M6. The loads RL1 and RL2 hang on their own port, VDDL, so that a bench reads the
quad current of both sides from the current of that port.

| Net | Set by | About, at tt with the LO running |
|---|---|---|
| IBIAS | RREF from VDDR into the diode MB1, which biases the RF gates through RB1 and RB2; a pin for observation only | 79.9 uA, 0.66 V |
| VR | drain of the replica branch MB2 (pair replica) and MB3 (bleeder replica) | equal to VM |
| VM | mean of SA and SB through RS1 and RS2 | 0.44 V |
| VBP | diode MA7, fed by the amplifier MA1 to MA6, which holds VR at VM | 0.80 V |
| VBL | MB4 (26 uA) into the diode MB5 | |
| VLO | MB6 (110 uA) into MB7, a quad replica, on VX | 0.92 V |
| VX | MB6's current in RX | 0.33 V |

The voltages and currents in the table are means over the dc bench's window from the pair probe
(tree of commit 440d5c4 plus the probe, with the benches' ideal 80 uA), and the reference current is
that of the reference CI run (commit 4f65f94). The hand calculation of sizes.yaml gives the quad gate bias
stack 160 uA, but with MB4 at 3.5/10 of MB1 and MB6 at 4.6 times MB5 it carries 110 uA.

### Quad bias

The quad current is the small difference between the pair current and the bleeder current, so the
bias must set that difference and not only the two large currents. In the first cut the bleeder
mirror's diode MB3 ran at a lower source-drain voltage than the bleeders, and node A rose 0.13 V
when the LO started (0.403 V to 0.535 V at tt, first-cut run, commit 203abbc), which moved the pair
and the bleeders through their output conductance. A static replica of node A is not enough, because
node A's mean follows the LO.

We hold a replica of one side of node A at the sensed mean of SA and SB instead. MB2 is the pair
device scaled by 1/3.5 (four fingers of 11.43 um against 160 um, same gate), and MB3 is the bleeder
scaled by 1/2.46 (four fingers of 6.5 um against 64 um, same gate VBP). Both drains meet at VR. RS1
and RS2 (about 5.8 kohm each) average SA and SB into VM, which cancels the differential RF and,
with the amplifier's input capacitance, filters the ripple at twice the LO frequency. The amplifier
(see VBP amplifier, below) moves VBP until VR equals VM. The replica devices then see the same gate
and drain voltages as M1 and M7 with the LO running, so

    I7 / I1 = (64 / 26) / (160 / 45.72) = 0.703,   I_quad = 0.297 I1

whatever node A's mean does, and at every corner. The replica's mismatch moves both sides' quad
current together, so it moves the IF common mode, which the pair's and the bleeders' own mismatch
largely averages out. At a quarter of its present width the replica put the IF common mode under
its row in 2 of 40 mismatch samples at tt (base run, commit acc2c2f). At this width the least of 40
samples is 0.956 V (final mismatch run, commit 11afbec).

The loop carries no RF, but it does see node A's common mode at IF. The pair's second-order
current at f2 - f1 (7.5 MHz in conv) moves SA and SB together, VM follows, and the loop answers by
moving VBP and so the bleeder current at the same frequency. That current modulates the quad at the
tone spacing and adds an IM3 term of its own. A loop that answers with a lag adds it to one sideband
and takes it from the other, so the loop is made fast enough to answer nearly in phase (VBP
amplifier, below).

We also tried a common-mode loop that senses the IF common mode and drives VBP (a five-transistor
OTA against a divider at 1.0 V). It held the quad current best, but its loop reacts to the
even-order common mode at the IF (f2 - f1 and 2 f1) and modulates the quad current there, which put
an IM3 product of its own into the 10 MHz bin of the tone plan then in use. IIP3 at tt fell under
the row, where the same circuit with VBP held by an ideal source met it (recorded with commit
3d15215). A loop slow enough to stay out of the IF band would settle in microseconds, which every
conv run would pay for. So the replica loop was kept.

The block has a second state, with node A high, the bleeders on and the quad off. There both
PMOS inputs of the amplifier (MA1 on VR, MA2 on VM) are cut off, so AO is held by MC alone, MA6
stays on and holds VBP low. At ss and -40 C the operating point of sizing attempt M (Attempts,
below) settled there, with no quad current. MS, an NMOS follower from VDD to VBP with its gate on
VM, conducts whenever VM rises above VBP by a threshold, but it cannot out-pull MA6 (sizes in VBP
amplifier, below), so it does not bring the block out of that state. The block fails when it is
released with node A held high, AO held at VDD, VR held at 0 V, or, at some corners, VBP held at
VDD. The bleeders then stay on, the quad carries no current and the IF sits at VDD until leakage
discharges AO. It reaches its operating point from a supply ramp because MC, from AO to GND, holds
AO low while the supply rises, so MA6 starts off (VBP amplifier, below). In normal operation VM is
0.36 V below VBP at tt (pair probe) and MS is off.

### Quad gate bias

VLO is set by MB7, a quad replica of four fingers of 28 um (112 um, against 80 um for a quad
device), on VX. RO1 and RO2 carry VLO to the quad gates. The LO is AC-coupled outside the block
through 10 pF, so the gate bias network is the slowest node of the block: the quad gates draw a
little DC current once the LO swings them, and the coupling capacitors settle to the new bias with a
time constant of 2 C_c (RO/2 + R_VLO). With the first cut's RO (5.4 kohm) and RX (10.8 kohm at
35 uA, first-cut run, commit 203abbc) that formula gives about 300 ns. In the sizing copy we raised
the stack current to 160 uA and made RX 2.4 kohm and RO 1.1 kohm (both res_high_po), which gave
about 75 ns in the trace of sizing attempt X (commit 3d15215). RX is now 5.3 um of strip in place of
4.75 um, which lifts node A by about 25 mV where the larger quad current had lowered it (C2 against
D1, Circuit attempts, commit 18b26e8). The slowest time constant is 80 ns at tt and 83 ns at ss_hot
(final probes, commit 11afbec, Settling of the conv window). The RF gate bias (RB of 2.2 kohm, the
diode MB1 and the 10 pF coupling) is faster. Both gates charge through the one diode, so each sees
RB + 2/gm of MB1, and 10 pF times that is about 40 ns.

## Operating point and current budget

| Quantity | Hand value | Measured at tt |
|---|---|---|
| Pair current a side, LO off | 16 x 80 uA = 1.28 mA | 1.16 mA |
| Pair current a side, LO running | 16 x 80 uA = 1.28 mA | 1.21 mA |
| Bleeder current a side | 0.703 x 1.28 = 0.90 mA | |
| Quad current a side, LO off | 0.38 mA | 355 uA |
| Quad current a side, LO running | 0.38 mA | 370 uA |
| Node A, LO off | 0.30 V | 0.300 V |
| Node A, LO running | 0.30 V plus 0.14 V | 0.442 V |
| IF common mode | 1.5 V - 1.29 kohm x 0.38 mA = 1.01 V | 1.023 V |
| Supply current with IBIAS | 2.56 + 0.08 + 0.366 + 0.035 + 0.16 + 0.216 = 3.42 mA | 3.228 mA |

The supply sum counts the pair, IBIAS, the replica branch (1.28 mA / 3.5), VBL, the quad gate bias
stack and the amplifier (164 uA in MA6 and MA7, 30 uA in MA8 and 22 uA in its tail, final probes,
commit 11afbec). The pair currents are from the pair probe, and the other measured figures are the
dc bench's in the CI run of commit 440d5c4. The bench reads 0.19 mA less than the hand sum. Most
of that is the pair. M1's drain sits at node A, 0.30 V with the LO off and 0.44 V with it running,
where MB1's sits at 0.66 V, so each side carries 1.16 mA or 1.21 mA and not 1.28 mA. The rest is
the quad gate bias stack, which carries 110 uA (Circuit, above). The quad current with the LO
running is 3.2 % to 5.9 % above the LO-off value over the corners. Node A rises 0.14 V when the LO
starts. The supply_current row allows at most 4 mA, so 0.69 mA is left at the worst corner (ff_hot,
3.31 mA).

## Headroom

The dc rows of our own hold node A and the IF common mode where every device keeps its margin.

- M1 and M2 need V_DS above their V_DSAT (about 0.1 V at 8 uA/um) with room for the RF swing
  at node A, so node A's mean stays at 0.35 V or more.
- The quad device that carries the whole quad current needs V_DS of about 0.15 V, plus the IF
  swing. With node A at most 0.65 V and the IF common mode at least 0.95 V, it keeps 0.3 V.
- The bleeders need a source-drain voltage of about 0.25 V, which node A at 0.65 V leaves with
  0.6 V to spare.
- The IF common mode stays at 1.2 V or less, because a smaller load drop gives up the gain and
  IIP3 product (see below).

The quad current rows hold 250 uA to 500 uA a side with the LO on and off, and the LO-on and
LO-off values must agree within 15 %. Over 40 mismatch samples at tt the quad current has a sigma
of 22.6 uA a side and stays between 310 uA and 423 uA (final mismatch run, commit 11afbec).

The load drop is 0.48 V at tt and 0.51 V at ff_hot, which leaves the IF common mode 37 mV above its
floor at ff_hot on the schematic (CI run, commit 440d5c4) and 48 mV with the extracted core (final
run, commit 11afbec). The quad keeps its headroom there, because node A is at most 0.51 V.

## Gain and IIP3

The gain model is Av = (2/pi) gm1 R_eff eta, with R_eff = RL parallel to half the 20 kohm load.
At tt with the LO off the pair probe gives gm1 = 14.9 mS at 1.16 mA (a gm/ID of 12.8 at a V_DS of
0.30 V), and R_eff = 1.29 kohm || 10 kohm = 1.14 kohm, so (2/pi) gm1 R_eff = 10.8 (20.7 dB). The
conv bench of the CI run reads 18.72 dB at tt, a gain of 8.63, so eta (node A's split times the
switching efficiency) is 8.63 / 10.8 = 0.80. M1 carries 1.16 mA and not the 1.28 mA of the mirror
ratio because its drain sits at node A (Operating point and current budget). With the LO running
the pair's mean gm is 15.6 mS at 1.21 mA, and against that eta is 0.76.

Gain times the IIP3 voltage does not depend on gm1 (gain goes as gm1 R_eff eta(r), the IIP3 voltage
as (I_q / gm1) y(r), with r = 2 pi f C_A n U_T / I_q). So we judged each attempt by the sum of gain
in dB and IIP3 in dBm, which must be at least 5 at every corner, and then set gm1 to split the
margin between the rows. The sum of the design is 9.83 dB at ss_hot and 10.32 dB at ff_cold on the
schematic (CI run). Two facts from the attempts A to X set the earlier design, and the attempts
after extraction (below) revised the second:

- The cold corners bind IIP3 and the hot corners bind gain. At tt in the CI run gain falls by 2.1 dB
  from -40 C to 85 C (gm/ID falls with U_T), and IIP3 rises by 1.8 dB, so each row has its worst
  case at the opposite temperature and the sum must cover both margins plus that spread.
- Node A's capacitance set the sum more than the load drop did on the parametrised copy. Smaller
  bleeders (L of 0.35 um at 64 um instead of 0.5 um at 144 um) and a smaller pair at the same gm/ID
  raised it, more load drop at hot corners pushed the quad towards triode (attempt T2), and more
  pair current with bigger bleeders lowered it (attempt R). On the xschem netlist and the extracted
  core the load drop up to an IF common mode of about 1.0 V is the strongest lever, and a larger
  pair at the same current raises the sum.

## Attempts

Attempts A to X ran on a parametrised copy of the circuit (`studies/sizing/`, one tone level a run,
`bash studies/sizing/run.sh ATTEMPT CORNER TEMP LEVEL`, window of 400 ns after 300 ns, the sizing
attempts of commit 3d15215). That copy leaves out the drain and source junction areas, which the
xschem netlist carries, so it reads about 0.5 dB more gain and 0.3 dB more IIP3 than the signoff
runs. Attempts A to P ran before MS was added. The figures are at -43 dBm a tone, the gain in dB and
IIP3 in dBm.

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

Attempt X, netlisted by xschem and run by `signoff run` at commit 3d323a2, gave 15.57 dB at
ss_hot and -9.08 dBm at ff_cold. Raising RL to 21.5 um of strip (1.3 kohm), the bleeder replica to
6.74 um and the quad to 80 um moved 0.3 dB from the IIP3 margin to the gain margin (`signoff run`,
recorded with commit 3d15215). That was the design before the re-sizing for margin after
extraction.

## Margin after extraction

The targets of this re-sizing lie inside each binding row on the block around the extracted core, at
every corner: gain at least 15.8 dB and IIP3 at least -9.2 dBm (0.8 dB inside the gain and iip3
rows), and supply current at most 3.6 mA (0.4 mA inside the supply_current row's 4 mA). The margin
leaves the loads and the bias room when they are drawn. A figure passes or fails on the rows (15 dB,
-10 dBm and 4 mA), and the targets only measure the margin of this step. Gain is worst at ss_hot and
IIP3 at ff_cold, so we judge a sizing by G_sh + I_fc, the gain at ss_hot in dB plus IIP3 at ff_cold
in dBm, which must reach 6.6 dB before the margin can be split between the rows. The previous sizes
gave 6.66 dB on the schematic and 6.11 dB with the extracted core (split run, commit 18b26e8).

### Cost of the extraction by cause

The drawn core of the previous sizes (112 um pair, 1.12 mA a side) lost 1.07 dB of gain at
ss_hot on extraction and gained 0.52 dB of IIP3 at ff_cold, so the two binding figures at their
own worst corners, whose sum G_sh + I_fc must reach 15.8 - 9.2 = 6.6 dB for the targets of this
step, fell from 6.66 to 6.11 dB. We split that cost by removing one kind of parasitic at a time
from the project's own extraction of that core (`build/own/gilbert_core.spice` as `make
extraction` wrote it at commit e8cac02, 999 resistors) and running conv on the block around it, with
the earlier VBP amplifier and 300 ns of settling (split run, tree of commit 18b26e8):

    python3 -m elemixsizer.parasitics edit build/own/gilbert_core.spice build/split/cores/CASE.spice EDIT
    python3 studies/postlayout/assemble.py conv --corner tt,ss_hot,ff_cold --core build/split/cores/CASE.spice \
        --decks build/postlayout/final/schematic --out build/split/CASE

| Case | Edit | tt gain / IIP3 | ss_hot gain / IIP3 | ff_cold gain / IIP3 | G_sh + I_fc |
|---|---|---|---|---|---|
| schematic | | 17.03 / -7.87 | 15.88 / -6.97 | 18.53 / -9.22 | 6.66 |
| extracted | none | 16.17 / -7.35 | 14.81 / -6.35 | 17.85 / -8.70 | 6.11 |
| SA to SB, 24.1 fF | `--no-coupling SA:SB` | 16.43 / -7.34 | 15.14 / -6.33 | 18.05 / -8.63 | 6.51 |
| SA and SB to the IF nets, 61.9 fF | `--no-coupling SA:IFP SA:IFN SB:IFP SB:IFN` | 16.28 / -7.59 | 14.97 / -6.60 | 17.92 / -8.91 | 6.06 |
| SA and SB to VDD and GND, 106.5 fF | `--no-coupling SA:VDD SB:VDD SA:GND SB:GND` | 16.38 / -7.60 | 15.10 / -6.62 | 17.99 / -8.93 | 6.17 |
| every capacitor on SA and SB | `--no-capacitance SA SB` | 16.75 / -7.87 | 15.57 / -6.80 | 18.26 / -9.28 | 6.29 |
| every capacitor on IFP and IFN | `--no-capacitance IFP IFN` | 16.29 / -7.52 | 14.96 / -6.64 | 17.92 / -8.87 | 6.09 |
| every resistor | `--no-resistance` | 16.41 / -7.79 | 15.03 / -6.62 | 18.16 / -9.31 | 5.71 |
| GND's resistors | `--no-resistance GND` | | 15.11 / -6.55 | 18.23 / -8.88 | 6.23 |
| RFP's and RFN's resistors | `--no-resistance RFP RFN` | | 15.03 / -6.87 | 18.08 / -9.54 | 5.49 |
| every resistor and capacitor | `--no-resistance --no-capacitance` | 17.09 / -8.10 | 15.87 / -7.15 | 18.68 / -9.42 | 6.45 |

Capacitance from node A to ground, to the supplies or to the IF nets lowers the gain and raises
IIP3 by about as much, so it moves the sum by 0.06 dB or less. The coupling between SA and SB is
the exception. Its 24 fF cost 0.33 dB of gain at ss_hot and 0.40 dB of the sum, which is most of
the 0.55 dB lost. The wiring resistance of the RF gates costs 0.2 dB of gain but raises IIP3 at
ff_cold by 0.8 dB, which we have not explained, and the drawn devices themselves (the last row
against the schematic) cost 0.21 dB of the sum, mostly through the pair's drains, which take the
edge stripes (12 against 8 in the schematic's model). A run with the resistance of SA and SB
shorted is left out of the table, because its lower level read 1.49 dB of IIP3 spread at ff_cold
(its upper level agreed with the extracted run within 0.05 dB).

### RF gates

The extraction raises IIP3 by 1.15 dB to 1.60 dB (Figures at the seven corners, below), and the
split of the version before found most of that rise on the RF gates' wiring resistance, unexplained
(review G4). We split it again on the design of this version, at ff_cold, where IIP3 binds, and at
ss_hot, where the gain binds. Each case edits the own extraction of the core (`build/own/gilbert_core.spice`)
and runs conv around it from the decks of `build/final/schematic` (commit 11afbec):

    python3 -m elemixsizer.parasitics edit build/own/gilbert_core.spice build/gates/cores/no_c.spice --no-capacitance RFP RFN
    python3 -m elemixsizer.parasitics edit ... no_rc.spice --no-resistance RFP RFN --no-capacitance RFP RFN
    python3 studies/postlayout/assemble.py conv --corner ff_cold,ss_hot --core build/gates/cores/CASE.spice \
        --decks build/final/schematic --out build/gates/CASE

With `--no-resistance RFP RFN` alone, which joins every piece of each gate net into one node, the
transient stopped with "timestep too small" at both corners, so the gate resistance was instead
scaled by a thousandth in a copy of the netlist (57 resistors, `build/gates/cores/r_milli.spice`).
That run took 973 s of CPU at ff_cold and read the two levels 0.28 dB apart, so its IIP3 is good to
about a quarter of a dB, while its gain agrees with the case without gate R and C to 0.03 dB.

| Case | ff_cold gain (dB) | ff_cold IIP3 (dBm) | ss_hot gain (dB) | ss_hot IIP3 (dBm) |
|---|---|---|---|---|
| schematic | 20.23 | -9.91 | 17.53 | -7.70 |
| extracted core | 19.06 | -8.43 | 16.07 | -6.34 |
| without the gates' wiring capacitance (27 fF on RFP) | 19.12 | -8.66 | 16.14 | -6.55 |
| gate wiring resistance a thousandth | 19.74 | -9.81 | 16.71 | -7.64 |
| without both | 19.74 | -10.02 | 16.74 | -7.60 |

The gates' wiring resistance costs 0.68 dB of gain at ff_cold and 0.64 dB at ss_hot, and raises
IIP3 by 1.38 dB and 1.30 dB. Its capacitance adds 0.23 dB and 0.21 dB of IIP3 for 0.06 dB to
0.07 dB of gain. Together they account for 1.59 dB at ff_cold, more than the 1.48 dB that the whole
extraction adds there, the rest of the extraction taking 0.11 dB back. The resistance from the RFP
port to the 16 gate terminals joined is 57.9 ohm in the own extraction, and M1's gate capacitance
at ff_cold is 288 fF (`.op` of the dc deck, cgg). With the wiring's 27 fF that input pole lies at
8.7 GHz and loses only 0.2 dB at 1.85 GHz, so the gain lost to the gate resistance is more than the
lumped pole explains, and IIP3 rises twice as much as the gain falls, where a pure attenuation in
front of the pair would move both by the same amount. The rest must act through the pair's own
feedback from node A to its gate (the gate-drain capacitance against the gate resistance, at RF and
at twice the LO frequency), which we have not split further.

Without the gates' contribution the block around the extracted core reads -10.02 dBm at ff_cold,
0.02 dB under the -10 dBm row and 0.82 dB under this step's -9.2 dBm target, while with it the
margin is 1.57 dB to the row. The IIP3 margin after extraction therefore rests on the gate
resistance of the drawn core, and the whole layout must keep the RF gates' routing as drawn or
measure the change.

### Layout levers

Node A's wiring is mostly the met2 tracks that run across each row and cross every stripe of it,
so we tried the writer's track width, the track order and the supply plates. Each variant was
drawn from the landed sizes by editing the generated place.py in a scratch tree, extracted with
`signoff extract` and reduced as `make extraction` does, and read with `parasitics couplings`.
The offset and the LO tone (the rms of the differential IF at f_LO) are the core_offset bench at
tt on signoff's extraction, through `studies/symmetry/experiment.py`. The variants' figures were
recorded with commit 9ce2d7d.

| Variant | SA wiring (fF) | SA to SB (fF) | Core offset at tt (mV) | LO tone (mV) |
|---|---|---|---|---|
| landed (tracks up to 1.6 um) | 120.0 | 24.1 | -0.001 | 0.046 |
| tracks up to 0.8 um | 107.7 | 19.2 | | |
| tracks up to 0.5 um | 101.6 | 16.8 | -0.018 | 0.046 |
| quad sources on the inner stripes | 113.5 | 20.9 | -0.111 | 0.117 |
| both | 95.8 | 14.5 | -0.187 | 0.188 |
| both, SA and SB tracks apart in every row | 98.3 | 11.2 | | |
| both, no supply plate over the SA and SB tracks | 91.8 | 14.6 | | |
| SA and SB trunks outside the IF trunks | 119.4 | 22.1 | | |

The writer now draws signal tracks 0.5 um wide, the smallest that takes a via2 onto the trunks,
and a dummy's met1 tie covers its whole unit, because with the narrow tracks the rail's via patches
at the row's ends came within 0.14 um of the shorter tie. Node A's junction falls by a sixth when the quad's sources take the inner
stripes, but the core's offset and its LO tone then rise several times, so the quad keeps its
sources on the edges. Putting the SA and SB tracks apart saves 3.3 fF between them but puts them at
different distances from the gate tracks, and cutting the supply plate over them saves 4 fF of
wiring. Neither was taken. With the landed sizes the narrow
tracks and the inner quad sources together moved G_sh + I_fc by only 0.09 dB on the extracted
block (`bash studies/postlayout/attempt.sh build/attempts/Y0`, drawn with the inner quad
sources: 15.03 dB at ss_hot, -8.83 dBm at ff_cold), so the margin has to come from the circuit.

### Circuit attempts

Each attempt is a list of edits of sizes.yaml, run by `bash studies/postlayout/attempt.sh OUT EDIT...`,
which writes the views, draws and extracts the core as `make layout` and `make extraction` do, and
runs conv and dc on the schematic and on the block around the extracted core from the same decks.
The screening runs took `SCHEMATIC=only CORNERS=ss_hot,ff_cold` (out `build/screen/NAME`), the
candidates `CORNERS=tt,ss_hot,ff_cold,ss_cold` (out `build/attempts/NAME`). All of them ran from the
tree of commit 18b26e8, with the earlier VBP amplifier, a 300 ns settling window and the decks of
`build/postlayout/final/schematic` (the script now makes fresh decks unless DECKS names some). The dc columns are at ss_hot.

| Attempt | Netlist | Edits | ss_hot gain / IIP3 | ff_cold gain / IIP3 | G_sh + I_fc | Quad on (uA) | IF CM (V) | Node A (V) | Supply (mA) |
|---|---|---|---|---|---|---|---|---|---|
| s_base | schematic | landed sizes | 15.88 / -6.97 | 18.53 / -9.22 | 6.66 | 346 | 1.039 | 0.481 | 2.48 |
| s_rl_up | schematic | RL1.l=23.5 RL2.l=23.5 | 16.47 / -7.22 | 19.14 / -9.34 | 7.13 | 346 | 0.998 | 0.480 | 2.48 |
| s_rx_dn | schematic | RX.l=4.3 | 15.83 / -6.90 | 18.48 / -9.17 | 6.66 | 344 | 1.041 | 0.459 | 2.47 |
| s_rx_dn_rl_up | schematic | RX.l=4.3 RL1.l=23.5 RL2.l=23.5 | 16.42 / -7.10 | 19.09 / -9.27 | 7.15 | 344 | 1.001 | 0.458 | 2.47 |
| s_iq_up | schematic | MB3.w=7.3 RL1.l=19.8 RL2.l=19.8 | 15.38 / -6.34 | 18.03 / -8.43 | 6.95 | 401 | 1.006 | 0.469 | 2.48 |
| s_quad_sm | schematic | M3.w=8.0 M4.w=8.0 M5.w=8.0 M6.w=8.0 | 15.87 / -6.94 | 18.54 / -9.25 | 6.61 | 345 | 1.041 | 0.466 | 2.47 |
| s_quad_lg | schematic | M3.w=12.0 M4.w=12.0 M5.w=12.0 M6.w=12.0 | 15.86 / -7.01 | 18.50 / -9.21 | 6.66 | 347 | 1.038 | 0.492 | 2.49 |
| s_pair_cur | schematic | MB1.w=7.0 | 16.53 / -7.51 | 19.24 / -9.26 | 7.27 | 403 | 0.963 | 0.512 | 2.84 |
| s_bleed_sm | schematic | M7.w=3.0 M8.w=3.0 MB3.w=5.055 | 15.93 / -7.01 | 18.57 / -9.27 | 6.66 | 347 | 1.037 | 0.481 | 2.48 |
| s_vlo_up | schematic | MB7.w=20.0 | 15.91 / -7.02 | 18.55 / -9.24 | 6.67 | 347 | 1.037 | 0.493 | 2.49 |
| s_vlo_dn | schematic | MB7.w=40.0 | 15.85 / -6.93 | 18.51 / -9.20 | 6.65 | 345 | 1.040 | 0.469 | 2.48 |
| s_pair_lg | schematic | M1.w=8.0 M2.w=8.0 MB2.w=9.143 | 16.99 / -7.39 | 19.68 / -9.38 | 7.61 | 399 | 0.968 | 0.469 | 2.80 |
| r2_a | schematic | M1.w=8.0 M2.w=8.0 MB2.w=9.143 RL1.l=20.2 RL2.l=20.2 | 16.59 / -7.09 | 19.26 / -9.24 | 7.35 | 399 | 0.998 | 0.470 | 2.80 |
| r2_b | schematic | M1.w=9.0 M2.w=9.0 MB2.w=10.286 RL1.l=18.6 RL2.l=18.6 | 17.01 / -7.19 | 19.70 / -9.23 | 7.77 | 453 | 0.974 | 0.460 | 3.12 |
| r2_c | schematic | M1.w=8.0 M2.w=8.0 MB2.w=9.143 MB3.w=6.26 | 16.94 / -7.79 | 19.60 / -10.06 | 6.88 | 336 | 1.053 | 0.484 | 2.81 |
| r2_e | schematic | M1.w=8.0 M2.w=8.0 MB2.w=9.143 MB3.w=6.26 RL1.l=23.5 RL2.l=23.5 | 17.52 / -8.00 | 20.21 / -10.17 | 7.35 | 336 | 1.013 | 0.483 | 2.81 |
| r2_f | schematic | M1.w=9.0 M2.w=9.0 MB2.w=10.286 MB3.w=6.33 RL1.l=20.2 RL2.l=20.2 | 17.52 / -7.77 | 20.21 / -9.97 | 7.55 | 392 | 1.007 | 0.472 | 3.13 |
| r2_g | schematic | M1.w=8.0 M2.w=8.0 MB2.w=9.143 RL1.l=21.0 RL2.l=21.0 | 16.84 / -7.25 | 19.52 / -9.32 | 7.52 | 399 | 0.980 | 0.470 | 2.80 |
| r3_b | schematic | M1.w=8.0 M2.w=8.0 MB2.w=9.143 RL1.l=19.8 RL2.l=19.8 | 16.46 / -7.03 | 19.12 / -9.20 | 7.25 | 399 | 1.008 | 0.470 | 2.80 |
| r3_d | schematic | M1.w=8.25 M2.w=8.25 MB2.w=9.429 MB3.w=6.56 RL1.l=20.2 RL2.l=20.2 | 16.83 / -7.32 | 19.50 / -9.53 | 7.30 | 389 | 1.011 | 0.472 | 2.88 |
| r3_e | schematic | M1.w=8.5 M2.w=8.5 MB2.w=9.714 MB3.w=6.475 RL1.l=20.2 RL2.l=20.2 | 17.07 / -7.47 | 19.74 / -9.69 | 7.38 | 390 | 1.010 | 0.472 | 2.96 |
| r3_f | schematic | M1.w=8.5 M2.w=8.5 MB2.w=9.714 MB3.w=6.61 RL1.l=19.2 RL2.l=19.2 | 16.74 / -7.19 | 19.41 / -9.40 | 7.34 | 409 | 1.010 | 0.469 | 2.96 |
| r3_g | schematic | M1.w=8.0 M2.w=8.0 MB2.w=9.143 MB3.w=6.885 RL1.l=18.75 RL2.l=18.75 | 16.10 / -6.74 | 18.76 / -8.91 | 7.20 | 417 | 1.012 | 0.467 | 2.80 |
| r3_h | schematic | M1.w=8.5 M2.w=8.5 MB2.w=9.714 MB3.w=6.7 RL1.l=18.6 RL2.l=18.6 | 16.54 / -7.01 | 19.21 / -9.21 | 7.33 | 421 | 1.011 | 0.466 | 2.96 |
| r4_a | schematic | M1.w=6.0 M2.w=6.0 MB1.w=6.0 MB2.w=6.857 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 15.56 / -7.04 | 18.24 / -9.11 | 6.45 | 383 | 1.018 | 0.574 | 2.90 |
| r4_b | schematic | M1.w=5.0 M2.w=5.0 MB1.w=5.0 MB2.w=5.714 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 14.76 / -7.45 | 17.49 / -8.97 | 5.79 | 385 | 1.017 | 0.633 | 2.96 |
| r4_d | schematic | MB1.w=7.0 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 16.13 / -6.98 | 18.81 / -9.16 | 6.97 | 392 | 1.008 | 0.515 | 2.84 |
| r4_e | schematic | M1.w=8.0 M2.w=8.0 MB2.w=9.143 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 16.58 / -7.16 | 19.25 / -9.38 | 7.20 | 388 | 1.012 | 0.472 | 2.80 |
| r5_a | schematic | M1.w=9.0 M2.w=9.0 MB1.w=9.0 MB2.w=10.286 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 16.93 / -7.38 | 19.60 / -9.53 | 7.40 | 385 | 1.016 | 0.436 | 2.77 |
| r5_b | schematic | M1.w=10.0 M2.w=10.0 MB1.w=10.0 MB2.w=11.429 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 17.21 / -7.58 | 19.90 / -9.63 | 7.58 | 382 | 1.020 | 0.406 | 2.73 |
| r5_c | schematic | M1.w=10.0 M2.w=10.0 MB1.w=9.412 MB2.w=11.429 MB3.w=6.54 RL1.l=19.6 RL2.l=19.6 | 17.34 / -7.59 | 20.03 / -9.71 | 7.63 | 394 | 1.018 | 0.422 | 2.91 |
| r5_d | schematic | M1.w=12.0 M2.w=12.0 MB1.w=12.0 MB2.w=13.714 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 17.60 / -7.85 | 20.37 / -9.79 | 7.82 | 376 | 1.028 | 0.359 | 2.68 |
| Y0 | schematic | landed sizes | 15.88 / -6.97 | 18.53 / -9.22 | 6.66 | 346 | 1.039 | 0.481 | 2.48 |
| Y0 | extracted | landed sizes | 15.03 / -6.54 | 17.92 / -8.83 | 6.20 | 338 | 1.049 | 0.476 | 2.43 |
| C1 | schematic | M1.w=9.0 M2.w=9.0 MB1.w=9.0 MB2.w=10.286 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 16.93 / -7.38 | 19.60 / -9.53 | 7.40 | 385 | 1.016 | 0.436 | 2.77 |
| C1 | extracted | M1.w=9.0 M2.w=9.0 MB1.w=9.0 MB2.w=10.286 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 15.68 / -6.46 | 18.66 / -8.51 | 7.17 | 378 | 1.025 | 0.431 | 2.71 |
| C2 | schematic | M1.w=10.0 M2.w=10.0 MB1.w=10.0 MB2.w=11.429 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 17.21 / -7.58 | 19.90 / -9.63 | 7.58 | 382 | 1.020 | 0.406 | 2.73 |
| C2 | extracted | M1.w=10.0 M2.w=10.0 MB1.w=10.0 MB2.w=11.429 MB3.w=6.65 RL1.l=20.2 RL2.l=20.2 | 15.76 / -6.34 | 18.77 / -8.31 | 7.45 | 376 | 1.028 | 0.400 | 2.68 |
| D1 | schematic | M1.w=10.0 M2.w=10.0 MB1.w=10.0 MB2.w=11.429 MB3.w=6.65 RL1.l=21.4 RL2.l=21.4 RX.l=5.3 | 17.66 / -7.78 | 20.35 / -9.78 | 7.88 | 384 | 0.990 | 0.429 | 2.75 |
| D1 | extracted | M1.w=10.0 M2.w=10.0 MB1.w=10.0 MB2.w=11.429 MB3.w=6.65 RL1.l=21.4 RL2.l=21.4 RX.l=5.3 | 16.21 / -6.54 | 19.21 / -8.48 | 7.74 | 379 | 0.998 | 0.423 | 2.69 |
| D2 | schematic | M1.w=12.0 M2.w=12.0 MB1.w=12.0 MB2.w=13.714 MB3.w=6.65 RL1.l=21.4 RL2.l=21.4 RX.l=5.6 | 18.12 / -7.99 | 20.86 / -9.92 | 8.20 | 380 | 0.996 | 0.389 | 2.70 |
| D2 | extracted | M1.w=12.0 M2.w=12.0 MB1.w=12.0 MB2.w=13.714 MB3.w=6.65 RL1.l=21.4 RL2.l=21.4 RX.l=5.6 | 16.14 / -6.12 | 19.16 / -7.93 | 8.21 | 376 | 1.002 | 0.382 | 2.65 |

Y0 was drawn by a version of the writer that also put the quad's sources on the inner stripes,
which was not kept (Layout levers). Three facts came out of the screening:

- The load drop is the strongest lever. 9 % more RL (s_rl_up) raised G_sh + I_fc by 0.47 dB and
  lowered the IF common mode by 41 mV, so the IF common-mode floor of 0.95 V, not the quad's
  headroom, sets how far it can go. We stopped at about 1.0 V at the worst corner.
- The quad current sets IIP3 against the pair's gm, as the model above says. The bleeders taking
  the extra pair current (r2_c, 336 uA) cost 0.7 dB of IIP3 at ff_cold, and 390 uA to 420 uA
  balanced the rows.
- A larger pair at the same current raises the sum (r4_e, r5_a, r5_b, r5_d: 7.20, 7.40, 7.58 and
  7.82 dB from 128 um to 192 um at 1.28 mA), while a smaller one lowers it and lifts node A towards
  its ceiling (r4_a, r4_b). The larger pair lowers node A instead, so RX rose with it. The quad's
  width, its gate bias (MB7) and the bleeders' width moved the sum by 0.05 dB or less.

The extraction costs the larger pair more gain (1.25 dB at 144 um and 1.45 dB at 160 um, against
0.85 dB for Y0 at 112 um) but gives back more IIP3, so G_sh + I_fc lost only 0.13 dB to 0.23 dB on
C1, C2 and D1. D1 took the pair to 160 um (16 fingers of 10 um) at 1.28 mA and the load drop to
0.5 V, and gave 16.21 dB at ss_hot and -8.48 dBm at ff_cold extracted. D2, at 192 um, reached
8.21 dB of sum but put node A at 0.345 V at ss_cold on the schematic, under its 0.35 V floor.

With the VBP amplifier of commit 85417a6 the loop held the replica at the hot corners too, which
raised D1's quad current there and took its IF common mode close to the 0.95 V floor at ff_hot on
the schematic. The bleeder replica MB3 went from 6.65 um to 6.5 um, which takes the quad current
back and gives the sizes of commit d362e63, which this design keeps. Its G_sh + I_fc on the
extracted block is 7.64 dB (16.07 dB at ss_hot and -8.43 dBm at ff_cold, final run, commit
11afbec).

## Figures at the seven corners

The schematic rows are those of the CI run of commit 440d5c4 (a clean clone, `bash .ci/run`,
`signoff run signoff/gilbert_mixer.toml`). The final run, `signoff sim signoff/gilbert_mixer.toml
conv dc --schematic -j 7 --out build/final/schematic` at commit 11afbec, read the same figures and
made the decks for the extracted core. With the extracted core, `make layout extraction` and then
`python3 studies/postlayout/assemble.py conv dc --corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --core build/own/gilbert_core.spice --decks
build/final/schematic --out build/final/extracted --jobs 4`, the block's schematic with the
project's own extraction of the drawn core (1056 resistors, reduced from signoff's 7805), also at
commit 11afbec. conv runs at -33 and -43 dBm a tone with a step of a 40th of the LO period, dc with
the LO on and its LO-off figures from the operating point, both after 332 ns of settling. The gain
is the lower of the two levels, and IIP3 the lowest of the two sidebands at the two levels. The
sideband column is IIP3 from 2 f1 - f2 less IIP3 from 2 f2 - f1, at the level where they differ
more.

| Corner | Netlist | Gain (dB) | IIP3 (dBm) | 2 f1 - f2 / 2 f2 - f1 (dBm) | Sideband (dB) | IIP3 spread (dB) | Gain spread (dB) | Supply (mA) | Quad on / off (uA) | Node A (V) | IF CM (V) | VR - VM on / off (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 18.72 | -8.65 | -8.55 / -8.65 | +0.101 | 0.074 | 0.069 | 3.228 | 370 / 355 | 0.442 | 1.023 | -1.9 / -1.8 |
| tt | extracted core | 17.42 | -7.27 | -7.23 / -7.27 | +0.041 | 0.011 | 0.048 | 3.187 | 362 / 348 | 0.438 | 1.032 | -1.9 / -1.8 |
| tt_cold | schematic | 19.94 | -9.77 | -9.64 / -9.77 | +0.132 | 0.134 | 0.085 | 3.163 | 359 / 342 | 0.415 | 1.049 | -1.8 / -1.6 |
| tt_cold | extracted core | 18.74 | -8.21 | -8.17 / -8.21 | +0.043 | 0.012 | 0.061 | 3.118 | 351 / 333 | 0.413 | 1.059 | -1.8 / -1.6 |
| tt_hot | schematic | 17.85 | -7.98 | -7.90 / -7.98 | +0.091 | 0.005 | 0.062 | 3.273 | 377 / 364 | 0.466 | 0.998 | -2.0 / -2.2 |
| tt_hot | extracted core | 16.44 | -6.74 | -6.69 / -6.74 | +0.043 | 0.031 | 0.049 | 3.234 | 370 / 357 | 0.461 | 1.008 | -2.0 / -2.2 |
| ss_cold | schematic | 19.64 | -9.62 | -9.52 / -9.62 | +0.100 | 0.120 | 0.082 | 3.135 | 353 / 333 | 0.382 | 1.059 | -2.1 / -1.8 |
| ss_cold | extracted core | 18.41 | -8.02 | -8.02 / -8.01 | +0.032 | 0.035 | 0.059 | 3.070 | 348 / 328 | 0.379 | 1.065 | -2.0 / -1.8 |
| ss_hot | schematic | 17.53 | -7.70 | -7.64 / -7.70 | +0.081 | 0.048 | 0.057 | 3.244 | 371 / 356 | 0.431 | 1.008 | -2.2 / -2.4 |
| ss_hot | extracted core | 16.07 | -6.34 | -6.34 / -6.34 | +0.027 | 0.023 | 0.042 | 3.189 | 366 / 351 | 0.426 | 1.015 | -2.2 / -2.4 |
| ff_cold | schematic | 20.23 | -9.91 | -9.78 / -9.91 | +0.136 | 0.125 | 0.089 | 3.195 | 367 / 351 | 0.452 | 1.038 | -1.6 / -1.4 |
| ff_cold | extracted core | 19.06 | -8.43 | -8.38 / -8.43 | +0.057 | 0.008 | 0.068 | 3.170 | 357 / 341 | 0.450 | 1.050 | -1.5 / -1.4 |
| ff_hot | schematic | 18.16 | -8.50 | -8.40 / -8.50 | +0.105 | 0.101 | 0.070 | 3.307 | 384 / 372 | 0.506 | 0.987 | -1.7 / -2.0 |
| ff_hot | extracted core | 16.78 | -7.35 | -7.29 / -7.35 | +0.059 | 0.089 | 0.054 | 3.284 | 376 / 364 | 0.502 | 0.998 | -1.7 / -2.0 |

Every row holds on both netlists, and the targets of this step hold on the extracted core: the least
gain is 16.07 dB (ss_hot, 0.27 dB above 15.8 dB), the least IIP3 -8.43 dBm (ff_cold, 0.77 dB above
-9.2 dBm), and the supply current at most 3.28 mA (0.32 mA under the 3.6 mA target, 0.72 mA under
the 4 mA row). On the schematic the margins on the binding rows are 2.53 dB of gain, 0.09 dB of IIP3
(-9.91 dBm at ff_cold, from the 20 MHz sideband) and 0.69 mA of supply current. The sidebands lie at
most 0.14 dB apart on the schematic and 0.06 dB with the extracted core, against the 0.3 dB row.

Against the design before the loop repair (commit acc2c2f, whose table read only the 2.5 MHz
sideband and stepped at a 32nd of the LO period), the gain fell by 0.07 to 0.09 dB, the 2.5 MHz
sideband rose by 0.01 to 0.11 dB and the 20 MHz sideband by 0.18 to 0.30 dB against that run's
upper-level cross-check, because the loop now lifts both. The supply current rose by 0.44 mA to
0.45 mA (the replica at four times its width, MA6 and MA7 at four fingers and the
amplifier's tail). The extraction moves gain down by 1.17 to 1.46 dB and IIP3 up by 1.15 to
1.60 dB. The RF gates' wiring resistance carries most of that rise (Margin after extraction, RF
gates).

## Settling of the conv window

The conv and dc windows start after four time constants of the slowest node (332 ns, `settle_taus:
4` and `slowest_tau_ns: 83` in sizes.yaml). conv then holds 400 ns and dc 37 LO periods.

The slowest node was measured from one 1.2 us transient of the dc bench with the LO running, whose
means over blocks of 37 LO periods decay as exp(-t/tau) (`python3 studies/postlayout/settling.py
build/final/schematic/spec/dc/CORNER --out build/final/settle_CORNER`). The slowest mode is the quad
gate bias (VLO, VX, LOP and LON), which node A, VM and the amplifier's nodes follow through the VBP
loop: 79.7 ns at tt, 83.0 ns at ss_hot and 76.4 ns at ff_cold on VM, with VBP at 79.5 ns at
ss_hot and the IF nets at 54 ns (final probes, commit 11afbec). The faster loop of this version
left those figures as they were. The sizes before the re-sizing for margin gave 72 ns to 76 ns
(`settling.py`, recorded with commits 4c23b64 and fbe21be), and the larger RX makes the difference.
With the window at 300 ns, as before, the lower level's IIP3 read up to 0.08 dB low on the
schematic and up to 0.12 dB low with the extracted core (compare.py of build/final300 against
build/final, recorded with commit 9ce2d7d), while the gains and the dc figures agreed within
0.05 dB, 0.01 % and 0.03 mV. So the window grew to 332 ns. With the sizes of commit 3d15215, a
window starting at 600 ns (`settle_taus: 8`, `signoff run`, recorded with that commit) gave the
same gains to 0.001 dB and IIP3 at most 0.064 dB higher than 300 ns, so the window reads IIP3
slightly low and never high.

For the sizes of commit 4c23b64 the differential IF was also measured on two mismatch samples
(`settling.py`, recorded with commit 4c23b64): its mean lay within 0.01 mV of its final value after
60 ns, and the rms of the differential tone at f_LO within 0.01 dB after 80 ns, because the slow
mode is common to both sides.

## Gain and IIP3 under mismatch

conv and dc over 40 fixed-seed mismatch samples at tt on the schematic, outside CI, from commit
11afbec: `signoff sim signoff/gilbert_mixer.toml dc --schematic --samples 40 --corner tt -j 3 --out
build/final/dc40`, the same for conv into `build/final/conv40`, and `python3
studies/postlayout/samples.py build/final/dc40 dc` (and `conv`) for the tables. Every sample printed
every figure, and the nominal column equals the CI run's figures at tt. The last column names the
samples outside the row, and gain_db, which conv prints for each level, is judged at both places.

| Figure | Row | Nominal | Least (sample) | Greatest (sample) | Sigma | Samples outside the row |
|---|---|---|---|---|---|---|
| gain_db (1 of 2) | gain | 18.7159 | 18.1016 (39) | 19.0426 (6) | 0.2263 | none |
| gain_db (2 of 2) | gain | 18.7849 | 18.1669 (39) | 19.1185 (6) | 0.2287 | none |
| iip3_dbm | iip3 | -8.64562 | -9.10964 (15) | -8.20408 (20) | 0.1942 | none |
| iip3_2f1_f2_dbm |  | -8.54514 | -9.02945 (15) | -8.11329 (20) | 0.1908 |  |
| iip3_2f2_f1_dbm |  | -8.64562 | -9.10964 (15) | -8.20408 (20) | 0.1942 |  |
| iip3_sideband_db | iip3_sideband | 0.100825 | 0.0773428 (30) | 0.11931 (1) | 0.01035 | none |
| iip3_spread_db | iip3_spread | 0.0744961 | 0.00831707 (13) | 0.105277 (39) | 0.02418 | none |
| gain_spread_db | gain_spread | 0.0690886 | 0.0620458 (30) | 0.0773503 (13) | 0.003518 | none |

| Figure | Row | Nominal | Least (sample) | Greatest (sample) | Sigma | Samples outside the row |
|---|---|---|---|---|---|---|
| idd_ma | supply_current | 3.22834 | 2.92328 (39) | 3.43905 (13) | 0.1285 | none |
| iq_on_ua | quad_current_lo_on | 369.904 | 310.035 (15) | 422.73 (12) | 22.64 | none |
| sa_v | node_a | 0.441691 | 0.376603 (39) | 0.493104 (1) | 0.02498 | none |
| sb_v | node_b | 0.441691 | 0.380781 (39) | 0.498275 (1) | 0.02522 | none |
| ifcm_v | if_common_mode | 1.02269 | 0.955775 (12) | 1.09991 (15) | 0.02913 | none |
| iq_off_ua | quad_current_lo_off | 355.118 | 297.738 (15) | 406.98 (12) | 22.15 | none |
| iq_change_pct | quad_current_lo_change | 4.16377 | 3.543 (13) | 5.64741 (39) | 0.3999 | none |
| vr_vm_mv | vr_vm_lo_on | -1.88203 | -7.4215 (23) | 4.12302 (9) | 2.592 | none |
| vr_vm_off_mv | vr_vm_lo_off | -1.83289 | -7.38672 (23) | 4.2196 (9) | 2.582 | none |

Every row holds in every sample. The least gain is 18.10 dB (sample 39) and the least IIP3
-9.11 dBm (sample 15), the two sidebands lie 0.08 dB to 0.12 dB apart, and the largest IIP3 spread
between the levels is 0.105 dB. The quad current stays between 310 uA and 423 uA a side, the IF
common mode between 0.956 V (sample 12, the most quad current) and 1.100 V, and VR - VM between
-7.4 mV and +4.1 mV with a sigma of 2.59 mV.

The design before the loop repair (commit acc2c2f, `build/mc40` of that run) put the IF common mode
under 0.95 V in samples 3 and 12 (0.911 V at worst), with a quad current sigma of 33.4 uA, and VR -
VM outside 10 mV in 11 samples with a sigma of 9.5 mV. The replica at four times its width took
the quad current sigma to 22.6 uA, because its mismatch is common to both sides, and the larger
amplifier pair took the error's sigma to a third of the row.

## Operating point

RS1 and RS2 were once res_xhigh_po, and then conv samples 7 and 39 did not simulate (`signoff sim
... conv --samples 40`, build/mc/conv40, recorded with commit 989fb5e). Sample 7 stopped with
"1.70865e+166, 2 out of range for ^" in the body of RS2, and sample 39's transient operating point
failed after gmin and source stepping. dc simulated both seeds, with warnings, because its idle RF
terminations give Newton a different matrix and path. Nearly every run, at most corners, first
failed both gmin methods and converged only by source stepping, with "singular matrix: check node
xdut.vm" on the way.

The cause is the kit's res_xhigh_po body model. Its resistance is rbody (1 - bp2 + bp2 sqrt(1 +
(bq2 V Efac)^2)) with bp2 = -0.1228, which falls through zero at about 58 V across a 6.9 um strip
and is negative beyond. Newton's first iterates from a zero start reach hundreds of volts (sample
39's last iterate put SA at -311 V). VM has no DC path but RS1 and RS2, so when their bodies
collapse or overflow, its row of the matrix is singular, and the overflow is an ngspice error,
which voids the run.

Two changes mended it in commit 989fb5e, and the figures below are from the runs of that study:

- RS1 and RS2 became res_high_po strips of 0.69 um by 45 um, about 22 kohm each as before, whose
  body is a linear resistor. VM is only a common-mode sense, so the larger strip cost no figure.
  With this alone all 40 samples simulated, with no singular matrix and no error, but 38 of the
  41 runs still needed source stepping. The strips are 11.25 um long now (about 5.8 kohm, Quad
  bias).
- dc and conv set `.nodeset` on SA, SB (0.35 V) and IFP, IFN (1.07 V), the tt operating point
  with the LO off, from `benches.guess` in sizes.yaml. Only ports are set, so the same line
  serves the extracted netlist. Newton then converged directly in 46 of 47 runs (seven corners
  and 40 samples), against 6 of 47 with no nodeset. At tt_cold it still fell back to source
  stepping and converged, while the same run with no nodeset, or with a nodeset at that corner's
  own values, converged directly. A nodeset on the IF nets alone converged directly in 17 of 47.

The nodeset now also starts VR at node A's guess. In the CI run of commit 440d5c4 dc and conv
converge directly at six corners, and at ss_cold after dynamic gmin stepping, which completes
without error.

## Tone levels

The levels sit 25 and 35 dB under the expected IIP3 of -8 dBm. In the CI run of commit 440d5c4
the two levels agree within 0.134 dB in IIP3 and 0.089 dB in gain at every corner. The gain figure
is already close to the gain_spread row's 0.1 dB, so the upper level cannot rise much. A lower
level puts IM3 deeper under the tones (at -50 dBm a tone, 2 x 42 = 84 dB), where the simulator's
own error shows (Numerical floor of conv).

## Numerical floor of conv

The lower level's IM3 lies 66 dB to 71 dB under its fundamental over the corners (2 (IIP3 - P) in
the CI run), where the simulator's own error shows.
conv reads every tone from a grid that `linearize` interpolates from the simulator's points. On the
repaired design (`python3 studies/postlayout/assemble.py conv --corner ... --decks
build/final/schematic32 --out build/final/schematicN --steps N`, the schematic decks of commit
11afbec before the step changed), a 48th, a 64th and a 96th of the LO period read every figure of
both levels within 0.01 dB of each other at tt and ss_cold. At a 32nd the lower level's 20 MHz
sideband read up to 0.09 dB off (IIP3 -8.54 against -8.63 dBm at tt) and the sideband difference
0.07 dB to 0.08 dB high at ff_cold, ss_cold and tt_cold, more than the 0.05 dB that the budget's
step check allows. A 40th read every figure within 0.021 dB of a 48th at tt, tt_cold, ss_cold and
ff_cold, and within 0.012 dB of a 96th at tt and ss_cold, so conv now steps at a 40th
(`CONV_STEPS_PER_LO_PERIOD` in `emit/benches.py`).

A tighter reltol is not the cure. At a 32nd, reltol 1e-4 moved the real block's figures by up to
0.07 dB (same decks, recorded with commit 2e014de), but on the cubic stand-in of the hand check it
moved the lower level's IIP3 by 6 dB, because the simulator then takes steps off the uniform grid
and the interpolation of the stand-in's unfiltered 3.7 GHz output leaks into the IF bins. At reltol
1e-4 and a 64th the stand-in agrees with the closed form within 0.03 dB. On the real block the 1 pF
IF load filtered that content enough on the schematic and around the extracted core. At a 40th and
the default reltol the stand-in reads the upper level within 0.01 dB of the closed form (-1.86 dBm)
and the lower level 0.08 dB high (the hand check of `make test` in the CI run), so every sideband
figure, which takes the lower of the two levels, stays within the hand check's 0.1 dB.

On the drawn block's extraction two more things matter. Magic draws a slightly different netlist
in another node order each run, and at KLU's default pivot tolerance some orders keep poor pivots.
Such a run cuts its time steps, takes four times as long and moves the IM3 products, and one of
four extractions of one GDS read the two levels' IIP3 2.4 dB apart. The sign-off therefore runs KLU
at `pivrel=0.1`, where four extractions (both slow ones among them) read the IIP3 within 0.004 dB
of each other at tt. conv also reads the IF through an ideal fourth-order Butterworth low-pass at
300 MHz that loads neither IF pin, so that a run whose steps leave the grid does not carry the
interpolation error of the LO and sum products into the IM3 bins (reports/ci_budget.md, Run-to-run
spread of the extraction).

## Loads and offset

Each load is two parallel res_high_po strips of 2.85 um by 21.4 um (about 2.6 kohm each), 122 um2 in
all. The kit gives res_high_po a mismatch coefficient of 2.06 % um, so sigma(dR/R) of one load is
0.19 % and of the pair difference 0.26 %, which is 1.3 mV of offset sigma with 0.48 V across the
loads (the load drop at tt in the CI run). The quad devices are 28 um2 of gate each, which gives
about 1 mV of threshold mismatch a device. The offset bench and its Monte Carlo come with a later
step.

## Drawing of the core

Each row of `gilbert_core` is its own mirror image with the A and B sides exchanged, because
Magic's extraction joins the substrate terminals of fingers drawn at the same x, across rows,
and any difference between the sides then shows as offset (`reports/core_symmetry.md`). The
quad rows were already drawn so. The pair and the bleeders now take four units a device in the
order M1 M2 M2 M1 M2 M1 M1 M2, which is both common centroid and a mirror image of itself. When
this order was drawn, the pair was 16 fingers of 7 um (112 um as before), and the bleeders are 16
fingers of 4 um (64 um as before). On the schematic this moved the worst gain from 15.89 to
15.87 dB and the worst IIP3 from -9.32 to -9.33 dBm (`signoff run signoff/gilbert_mixer.toml`,
recorded with commit b5595cb).

The re-sized pair is 16 fingers of 10 um (160 um), drawn in the same order, and the signal tracks
over the rows are 0.5 um wide (Layout levers). The core has been drawn the same way since commit
d362e63. In the CI run of commit 440d5c4 it is 1716 um2 (1612 um2 before the re-sizing, recorded
with commit 9ce2d7d), drc, lvs and pex pass, and the core_offset bench on signoff's extraction reads
-0.086 mV at tt, -0.089 mV at ss_cold and -0.070 mV at ff_hot, inside its 0.3 mV row but larger than
the landed core's -0.001 mV (Layout levers). The other figures of this paragraph were recorded with
commit 9ce2d7d on the same core. Its LO tone (the rms of the differential IF) is 0.088 mV at tt
against 0.046 mV (`signoff sim signoff/gilbert_mixer.toml core_offset -j 3 --out
build/final/core_offset`). We have not split that rise by cause. Over 40 mismatch samples at tt the
extracted core's offset has a sigma of 2.39 mV and a mean of -0.54 mV, against 2.15 mV and -0.39 mV
on the schematic (`signoff sim signoff/gilbert_mixer.toml core_offset --corner tt --samples 40 -j 7
--out build/final/core_offset40`, and with `--schematic`). The ratio of 1.11 lies within the 11 %
statistical error of 40 samples, where the landed core gave 3.12 mV against 1.90 mV (recorded with
commit b5595cb). SA now carries 111.7 fF of wiring, 17.7 fF of it to SB, against 120.0 fF and
24.1 fF on the landed core, although the pair's row is taller.

## VBP amplifier

The amplifier holds the replica drain VR at VM. Its PMOS pair, MA1 (gate VR) and MA2 (gate VM), sits
on the tail MA5 and works into the NMOS mirror MA3 and MA4. The output AO, at MA1's drain, drives
MA6, and MA6's drain current flows from VDD through the diode MA7, whose gate is VBP. MA7 is four
4 um fingers of a bleeder at the bleeders' length, so it carries a little under a quarter of a
bleeder's current (164 uA at tt, at its lower source-drain voltage). VBP goes wherever MA7 needs it
for that current, from 0.641 V (ss_cold) to 0.963 V (ff_hot), while AO stays at MA6's gate voltage,
0.61 V to 0.72 V, under the pair's tail node. The tail has a diode of its own, MA8, fed from IBIAS
by MA9 (a 4 um mirror of MB1, about 30 uA), and MA5 carries three quarters of MA8's current (22 uA
at tt). MC, an NMOS capacitor of 40 um by 10 um (2.77 pF to 2.89 pF over the corners), goes from AO
to GND through RZ (0.44 kohm of res_high_po), whose zero near 130 MHz gives phase back at the loop's
crossover. The amplifier draws 216 uA at tt. These figures come from the final probes of commit
11afbec (Figures at the seven corners, below).

| Device | Role | W x L (um) |
|---|---|---|
| MA1, MA2 | pair, gates VR and VM | 2 x 13 x 1.3 |
| MA3, MA4 | mirror, MA3 the diode | 10 x 2.5 |
| MA5 | tail | 18 x 1 |
| MA6 | driver, gate AO, drain VBP | 4 x 6 x 0.5 |
| MA7 | VBP diode, four bleeder fingers | 4 x 4 x 0.35 |
| MA8, MA9 | tail diode and its sink from IBIAS | 24 x 1, 4 x 0.35 |
| MC | compensation, gate AZ, the rest on GND | 2 x 20 x 10 |
| RZ | compensation zero, AO to AZ | 5.73 x 6.5, res_high_po |
| MS | follower from VDD to VBP, gate VM (Quad bias) | 2 x 0.35 |

The topology dates from the version before (attempts 0 to 6, below). The earlier amplifier drove
VBP from MA2's drain. MA2's source-drain voltage is VM + VSG - VBP and its vdsat is about
VSG - |Vt|, so it kept 50 mV of margin only while |Vt| exceeded VBP - VM + 50 mV, which failed at
ff_hot with the LO off. Its tail hung on VBL and sat in triode with the LO running at every
corner. Driving a current into a diode puts VBP's range on MA7, which tracks the bleeders, and
leaves the amplifier's output at an NMOS gate voltage whatever the corner or the bleeders' width.

MC goes to GND, not to VDD. A capacitor to VDD lifts AO with the supply ramp, MA6 then pulls VBP
down, the bleeders take the whole pair current and node A rises towards VDD, where the PMOS pair
is off and nothing pulls AO back (attempt 4 below). With MC to GND the ramp holds MA6 off, so the
bleeders start off and node A starts low.

The loop has two paths from VBP back to the pair. Through MB3, VR falls as VBP rises, which is the
negative feedback, and through the bleeders and node A VM falls as well, with a twelfth of that
gain and the opposite sign. Both paths pass MA6's gate, where `studies/probes/loop_gain.py` breaks
the loop with a voltage and a current injection at the LO-off operating point. It also reads the
loop gain and phase at the conv tone spacing, 7.5 MHz (`signoff sim studies/probes/amplifier.toml amp
--schematic -j 3 --out build/final/probe`, then `python3 studies/probes/loop_gain.py build/final/probe
--out build/final/loop`, commit 11afbec):

| Corner | Loop gain at 1 kHz (dB) | Crossover (MHz) | Phase margin (deg) | Gain margin (dB) | Loop gain at 7.5 MHz (dB) | Loop phase at 7.5 MHz (deg) |
|---|---|---|---|---|---|---|
| tt | 52.9 | 72.1 | 66.9 | 20.9 | 20.7 | -91.6 |
| tt_cold | 55.1 | 89.2 | 69.7 | 20.9 | 22.4 | -90.8 |
| tt_hot | 50.2 | 64.0 | 65.1 | 20.8 | 19.7 | -91.8 |
| ss_cold | 54.5 | 78.8 | 73.0 | 21.8 | 21.2 | -90.8 |
| ss_hot | 50.3 | 57.7 | 68.1 | 21.7 | 18.7 | -92.0 |
| ff_cold | 55.3 | 97.2 | 66.1 | 20.0 | 23.1 | -90.8 |
| ff_hot | 50.0 | 69.0 | 62.4 | 19.8 | 20.4 | -91.7 |

### The loop at the tone spacing

conv's two tones put a second-order current at f2 - f1 = 7.5 MHz into SA and SB alike, and VM
carries it to the amplifier. With the earlier amplifier (commit acc2c2f, crossover 13 to 27 MHz)
the loop answered with a lag, and the bleeder current it moved at 7.5 MHz put an IM3 term of its
own on both sidebands with opposite phases. At ff_cold on the schematic the 2.5 MHz product read
-9.68 dBm and the 20 MHz one -10.09 dBm at the upper level. We held VBP, AO and VM ideal in turn at
their LO-on means, in copies of that run's folder (`python3 studies/postlayout/assemble.py conv
--corner ff_cold --decks build/base/schematic --out build/hold/NET --hold NET=VOLTS`, decks of
`signoff sim` at acc2c2f, a 32nd of the LO period):

| Held | Volts | Upper level, 2 f1 - f2 / 2 f2 - f1 (dBm) | Difference (dB) | Lower level (dBm) | Difference (dB) |
|---|---|---|---|---|---|
| nothing | | -9.684 / -10.091 | +0.406 | -9.790 / -10.268 | +0.478 |
| VBP | 0.8228 | -10.078 / -10.138 | +0.061 | -10.178 / -10.402 | +0.224 |
| AO | 0.6347 | -10.033 / -10.100 | +0.067 | -10.113 / -10.357 | +0.244 |
| VM | 0.4514 | -10.045 / -10.107 | +0.062 | -10.139 / -10.364 | +0.224 |

Each of the three removes the difference at the upper level, so the asymmetry enters where node
A's common mode reaches the loop, at VM, and leaves at VBP. The lower level kept about 0.22 dB, which
is numerical: the same runs at a 64th of the LO period, or with reltol 1e-4, read 0.03 dB to
0.05 dB there (Numerical floor of conv, below). Held ideal, the loop's help is gone as well, and
both sidebands read about -10.1 dBm, under the limit.

The term that the loop adds reaches the lower sideband through its closed-loop answer T at +7.5 MHz
and the upper one through T at -7.5 MHz, the complex conjugate. With the block's own IM3 as the
reference, the two magnitudes differ in proportion to the imaginary part of T, so the answer must be
small or in phase. With a dominant pole, T is about L / (1 + L) of the loop gain L at 7.5 MHz. The
earlier loop had L of 4.9 dB to 11.3 dB there (loop attempts, commit 860eb3f, row before of the
table below), so T lagged by 15.5 degrees (ff_cold) to 31.1 degrees (ss_hot). A slow loop would need
L well under 1 at 7.5 MHz, a crossover under 0.5 MHz, and its settling would then set the conv and
dc windows. So the loop was made faster, and the loop gain at 7.5 MHz became the sizing figure. The
design has 18.7 dB to 23.1 dB there (final probes, commit 11afbec), and T lags by 4.0 to
6.6 degrees. Its imaginary part fell from 0.26 to 0.47 to 0.07 to 0.12.

Experiments on copies of the netlist of commit acc2c2f, outside the design (conv at a 32nd, upper
level, recorded with commit 2e014de):

| Change | ff_cold difference (dB) | ss_cold difference (dB) | Finding |
|---|---|---|---|
| MC at half its width | 0.245 | 0.295 | phase margin 57.0 degrees at ff_cold |
| MC at a quarter of its width | 0.153 | 0.167 | phase margin 37.5 degrees at ff_cold, limited by VBP's pole near 130 MHz |
| an ideal 5 pF from VM to GND | 0.365 | 0.316 | the filter's own lag at 7.5 MHz replaces the loop's |
| an ideal 20 pF from VM to GND | 0.154 | 0.112 | a 220 ns time constant on VM, longer than the whole settling window |

The review found that a bypass from VBP to VDD widens the difference, because it adds lag inside the
loop, so none was drawn. The attempts below ran from commit 860eb3f through `studies/postlayout/attempt.sh`
with `SCHEMATIC=only LOOP=1 SAMPLES=40` (attempts from a5 on with `SIZES=build/attempts/rz.yaml`, the
sizes with RZ added) and `DECKS=build/base/schematic`, so conv stepped at a 32nd. Each row lists the
crossover, phase margin and loop gain and phase at 7.5 MHz at ss_cold and ff_cold, the upper level's
sideband difference at three corners, and the sigma of VR - VM over 40 samples at tt.

| Attempt | Change against the design before | ss_cold: MHz / deg / dB / deg | ff_cold: MHz / deg / dB / deg | Difference at ss_cold / ff_cold / ss_hot (dB) | VR - VM sigma (mV) |
|---|---|---|---|---|---|
| before | commit acc2c2f | 15.4 / 79.4 / 6.3 / -95.0 | 26.9 / 71.7 / 11.3 / -94.6 | 0.473 / 0.406 / 0.337 | 9.5 |
| a1 | MA6 4 x 6 x 0.5 um, MA7 four fingers, replica at four times its width, MC 6 um | 50.7 / 69.6 / 17.0 / -91.7 | 89.3 / 57.2 / 22.1 / -90.5 | 0.180 / 0.161 / 0.122 | 9.6 |
| a2 | a1 with the pair 20 x 2 um, mirror 1 x 4 um, tail 12 uA | 118.6 / 17.3 / 29.1 / -95.1 | 141.6 / -0.3 / 31.2 / -94.9 | 0.096 / -0.083 / 0.059 | 2.8 |
| a3 | a1 with the pair 2 x 13 x 1.3 um, mirror 10 x 2.5 um, tail 22 uA, RS 5.8 kohm, MC 62 um | 49.8 / 57.5 / 17.4 / -94.6 | 59.7 / 50.0 / 19.3 / -94.6 | 0.156 / 0.185 / 0.126 | 2.6 |
| a3b | a3 with MC 100 um | 33.1 / 67.6 / 13.4 / -94.9 | 40.2 / 62.1 / 15.2 / -95.0 | 0.243 / 0.272 / 0.205 | 2.6 |
| a4 | a3 with the mirror 7 x 1.75 um | 53.1 / 62.4 / 17.5 / -93.2 | 64.1 / 54.6 / 19.3 / -93.4 | 0.155 / 0.184 / 0.123 | 3.0 |
| a4b | a4 with MC 48 um | 66.3 / 55.8 / 19.6 / -93.0 | 79.3 / 46.6 / 21.5 / -93.1 | 0.124 / 0.153 / 0.093 | 3.0 |
| a5 | a4 with RZ 5.73 x 3.4 um in series with MC | 57.0 / 82.6 / 17.5 / -90.2 | 71.0 / 77.8 / 19.3 / -90.3 | 0.157 / 0.185 / 0.122 | |
| a5b | a5 with MC 40 um and RZ 5.73 x 5.3 um | 86.4 / 74.9 / 21.2 / -90.0 | 106.7 / 66.9 / 23.0 / -90.1 | 0.110 / 0.137 / 0.079 | 3.0 |
| a6 | a5b with the mirror back at 10 x 2.5 um | 75.5 / 69.5 / 21.1 / -91.4 | 91.7 / 62.9 / 23.0 / -91.4 | 0.111 / 0.138 / 0.080 | 2.6 |
| a7 | a6 with MA5 18 um, MA8 24 um, RZ 5.73 x 6.5 um (the design) | 78.8 / 73.0 / 21.2 / -90.8 | 97.2 / 66.1 / 23.1 / -90.8 | 0.109 / 0.136 / 0.078 | 2.6 |

Four fingers of MA7 move VBP's pole from about 130 MHz to about 500 MHz, which is what lets the loop
cross over near 100 MHz. The larger pair cuts the amplifier's offset, and its gate capacitance on VR
is carried by the replica at four times its width, whose drain is a quarter of the impedance it was.
The mirror at 10 x 2.5 um keeps its share of the offset small but puts a pole near 80 MHz on NA,
which cost 7 to 12 degrees of phase margin (a3 against a1), and RZ's zero gives 20 to 23 degrees
back (a5 against a4). The tail at 22 uA, from a 4 um MA9 in place of 0.5 um, also narrowed the
crossover's spread over the corners from 2.0 to 1.6 times, because the narrow MA9 had mirrored
1.8 times more current at ff_cold than at ss_cold. MA5 and MA8 were widened last, because MA5 kept
only 72 mV of vds - vdsat at ss_cold with the LO running (a6).

With the design held at VBP's LO-on mean (a5b, ff_cold and ss_cold) the upper level's difference
is 0.062 dB and 0.030 dB, so the loop adds 0.075 dB to 0.08 dB to it now, against 0.35 dB before.
The rest is not the loop's. The loop also lifts both sidebands: held ideal, ff_cold reads
-9.93 / -9.99 dBm at the upper level, and with the loop -9.62 / -9.76 dBm.

### Figures at the seven corners

VR - VM, VBP and each device's vds - vdsat, from the kit model's [vds] and [vdsat] of every
device (`signoff sim studies/probes/amplifier.toml amp --schematic -j 3 --out build/final/probe`,
deck `studies/probes/amplifier.spice`, commit 11afbec). The LO-off figures come from the operating
point, and the LO-on figures are time-weighted means over the dc bench's window (37 LO periods after
332 ns). We require 50 mV of margin. The least is 127 mV (MA5, the tail, at ss_cold with the LO
running), then 137 mV (MA1 with the LO off and MA7, a diode, both at ff_hot). MS carries under 1 pA
at every corner with the LO off, so its margin means nothing. MC has no margin, being a capacitor.

| Figure, LO off / on | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| VR - VM (mV) | -1.8 / -1.9 | -1.6 / -1.8 | -2.2 / -2.0 | -1.8 / -2.1 | -2.4 / -2.2 | -1.4 / -1.6 | -2.0 / -1.7 |
| VBP (V) | 0.820 / 0.798 | 0.755 / 0.734 | 0.877 / 0.855 | 0.663 / 0.641 | 0.788 / 0.766 | 0.844 / 0.823 | 0.963 / 0.941 |
| MA1 margin (mV) | 204 / 311 | 268 / 379 | 149 / 252 | 287 / 397 | 166 / 268 | 252 / 363 | 137 / 242 |
| MA2 margin (mV) | 284 / 403 | 348 / 471 | 230 / 345 | 380 / 503 | 260 / 375 | 319 / 442 | 204 / 319 |
| MA3 margin (mV) | 446 / 445 | 500 / 499 | 403 / 403 | 518 / 517 | 421 / 421 | 482 / 481 | 385 / 384 |
| MA4 margin (mV) | 525 / 537 | 578 / 590 | 482 / 494 | 609 / 621 | 514 / 527 | 548 / 559 | 450 / 460 |
| MA5 margin (mV) | 296 / 180 | 272 / 151 | 316 / 204 | 246 / 127 | 294 / 183 | 291 / 170 | 331 / 218 |
| MA6 margin (mV) | 676 / 647 | 642 / 615 | 706 / 677 | 547 / 519 | 613 / 583 | 734 / 706 | 797 / 768 |
| MA7 margin (mV) | 358 / 363 | 490 / 496 | 242 / 248 | 596 / 602 | 347 / 353 | 385 / 390 | 137 / 143 |
| MA8 margin (mV) | 470 / 470 | 597 / 597 | 362 / 362 | 686 / 686 | 450 / 450 | 509 / 509 | 274 / 274 |
| MA9 margin (mV) | 702 / 702 | 638 / 638 | 758 / 758 | 561 / 561 | 683 / 683 | 713 / 713 | 832 / 832 |
| MS margin (mV) | 635 / 657 | 710 / 731 | 569 / 591 | 803 / 824 | 658 / 680 | 621 / 642 | 482 / 504 |

The dc bench prints the same error as vr_vm_mv and vr_vm_off_mv, held by the rows vr_vm_lo_on and
vr_vm_lo_off to 10 mV either way (-2.4 mV to -1.4 mV in the CI run of commit 440d5c4). The error is
negative at every corner, because AO sits above NA and MA4 then sinks a little more than MA3.
The earlier check with the bleeders narrowed to 40 um was not repeated for this amplifier.

### Settling, start-up and the operating point

The runs of this subsection are the final probes of commit 11afbec. The dc bench's LO-on transient,
1.2 us long, settles without ringing at tt, ss_hot and ff_cold (`python3
studies/postlayout/settling.py build/final/schematic/spec/dc/CORNER --out
build/final/settle_CORNER`). The slowest time constant is still the quad gate bias, 76.4 ns
(ff_cold) to 83.0 ns (ss_hot) on VM, and VBP settles with 79.5 ns at ss_hot, so the window of four
time constants of 83 ns stays.

From the supply ramp of `studies/probes/startup.spice` (`signoff sim studies/probes/amplifier.toml
startup nodeset --schematic --corner tt,ss_cold,ff_hot -j 3 --out build/final/startup`), the quad
current lies within 1 % of its final value from 1122 ns (tt), 1115 ns (ss_cold) and 1130 ns (ff_hot)
after the ramp starts, against 1094, 1258 and 1121 ns with the earlier amplifier (recorded with
commit 9ce2d7d), and node A never rises above its final value. From the bad guess of
`studies/probes/nodeset.spice` the operating point is the normal one at the three corners.

dc and conv start VR at node A's guess as well (`.nodeset v(xdut.vr)=0.35`). VR is a net of the
block's own top cell, so the same line serves an extracted block.

### Conversion and dc rows

`signoff sim signoff/gilbert_mixer.toml conv dc --schematic` before the repair (commit acc2c2f, read
again with the worse-sideband measure, `build/base/schematic`, conv at a 32nd) and after it (commit
11afbec, `build/final/schematic`, conv at a 40th). The after figures are also those of the CI run
of commit 440d5c4. Gain is the lower of the two levels and IIP3 the lowest sideband at either level.

| Corner | Gain before / after (dB) | IIP3 before / after (dBm) | Sideband difference before / after (dB) | Quad on before / after (uA) | Supply before / after (mA) |
|---|---|---|---|---|---|
| tt | 18.80 / 18.72 | -8.90 / -8.65 | +0.383 / +0.101 | 371 / 370 | 2.785 / 3.228 |
| tt_cold | 20.01 / 19.94 | -10.16 / -9.77 | +0.502 / +0.132 | 360 / 359 | 2.727 / 3.163 |
| tt_hot | 17.94 / 17.85 | -8.31 / -7.98 | +0.316 / +0.091 | 378 / 377 | 2.825 / 3.273 |
| ss_cold | 19.72 / 19.64 | -10.09 / -9.62 | +0.544 / +0.100 | 352 / 353 | 2.698 / 3.135 |
| ss_hot | 17.62 / 17.53 | -8.04 / -7.70 | +0.337 / +0.081 | 371 / 371 | 2.794 / 3.244 |
| ff_cold | 20.30 / 20.23 | -10.27 / -9.91 | +0.478 / +0.136 | 368 / 367 | 2.759 / 3.195 |
| ff_hot | 18.24 / 18.16 | -8.78 / -8.50 | +0.308 / +0.105 | 385 / 384 | 2.860 / 3.307 |

The before column of the sideband difference carries the 32nd's numerical error, up to 0.08 dB at
the lower level (Numerical floor of conv, below). Every dc row holds at every corner after the
repair.

### Attempts of the earlier amplifier

These attempts made the amplifier of the version before this one. Attempts 0 to 5 ran with the core
sizes before the re-sizing, on a copy of sizes.yaml in build/amp, whose views were built with `make
views SIZES=... VIEWS=...`, through the amplifier probe with the device lists of that attempt and
through loop_gain.py. The copies are not committed, and the figures were recorded with commit
fbe21be. Attempt 6 ran on the re-sized core as `bash studies/postlayout/attempt.sh build/screen/amp3
MA1.w=8.0 MA1.l=2.0 MA2.w=8.0 MA2.l=2.0 MA3.w=3.0 MA3.l=4.0 MA4.w=3.0 MA4.l=4.0 MC.nf=3` with
`DECKS=build/final/schematic`, and through the probe with `-D views=build/screen/amp3/views` (its
mismatch with MC at nf 2, build/screen/amp2_mc), recorded with commit 633defc. Errors are VR - VM
over the seven corners, LO off and LO on, and margins are vds - vdsat.

| Attempt | Change against the one before | VR - VM off (mV) | VR - VM on (mV) | Finding |
|---|---|---|---|---|
| 0 | the earlier amplifier (commit e8cac02) | +1.5 to +103.5 | +0.9 to +46.0 | MA2 -195 mV off and MA5 -119 mV on at ff_hot, MA5 in triode with the LO on at every corner |
| 1 | MA6 and the diode MA7 drive VBP, pair at 8 x 1 um, mirror 4 x 1 um, MA6 16 x 1 um, tail on VBL, no MC | -0.8 to -1.7 | +72 to +139 | oscillates at about 128 MHz with the LO running (VR 1.15 V peak to peak at tt), MA5 -116 mV on at ff_hot |
| 2 | tail from MA8 and MA9, pair 4 x 1 um, mirror 2 x 1 um, MA6 8 x 1 um, MC a PMOS of 10 x 10 um to VDD | -2.7 to -5.0 | -3.2 to -4.9 | phase margin 43.2 to 55.2 degrees |
| 3 | mirror 1.5 x 1 um, MA6 12 x 1 um, MC 20 x 10 um | -0.8 to -2.2 | -1.4 to -2.4 | phase margin 59.6 to 68.1 degrees, least margin 127 mV (MA7, ff_hot) |
| 4 | MA5 3 x 1 um, MC 24 x 10 um | -1.2 to -2.9 | -1.8 to -3.1 | phase margin 66.7 to 74.0 degrees, but the supply ramp latches at tt, ss_cold and ff_hot with node A at 1.32 V to 1.36 V, VBP at 0.17 V to 0.39 V and no quad current |
| 5 | MC an NMOS to GND (landed) | -1.2 to -2.9 | -1.8 to -3.1 | starts at tt, ss_cold and ff_hot, phase margin 66.5 to 75.2 degrees |
| 6 | on the re-sized core, pair 8 x 2 um, mirror 3 x 4 um, MC 36 x 10 um | -0.8 to -1.7 | -0.9 to -1.7 | 3.8 mV of sigma at tt under mismatch (none of 40 samples beyond 10 mV, against 11 of 40), phase margin 60.8 to 69.4 degrees, starts at the three corners, but the 20 MHz IM3 product reads 0.2 dB lower IIP3 (-10.26 dBm at ff_cold on the schematic, -8.71 dBm extracted), so not taken |

## Crossings

This section describes the design of commit 11afbec, with the benches' ideal 80 uA. The gain is gm
times a poly load, and the loads' drop sets the quad's headroom, so the resistor and
capacitor corners bind some rows (review G10). `signoff/crossings.toml` adds the eight crossings of
ss and ff at -40 C and 85 C with resistors and capacitors low or high to the sign-off's configuration,
outside CI. conv and dc ran once on the schematic (`signoff sim signoff/crossings.toml conv dc
--schematic --corner ss_hot_rc_low,... -j 8 --out build/crossings/schematic`) and on the block around
the extracted core (`python3 studies/postlayout/assemble.py conv dc --corner ... --core
build/own/gilbert_core.spice --decks build/crossings/schematic --out build/crossings/extracted --jobs 7`),
both from commit 662cb1b with the design of 11afbec. The extracted core's wiring does not follow the
crossing. The devices, the load and bias resistors and the kit's capacitor models do.

| Corner | Netlist | Gain (dB) | IIP3 (dBm) | Sideband (dB) | IIP3 spread (dB) | Gain spread (dB) | Supply (mA) | Quad on / off (uA) | Node A (V) | IF CM (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_rc_low | schematic | 16.22 | -7.32 | +0.088 | 0.081 | 0.052 | 3.210 | 367 / 350 | 0.393 | 1.084 |
| ss_hot_rc_low | extracted core | 14.78 | -5.97 | +0.020 | 0.032 | 0.038 | 3.155 | 362 / 345 | 0.387 | 1.090 |
| ss_hot_rc_high | schematic | 18.50 | -8.88 | +0.075 | 0.206 | 0.078 | 3.271 | 374 / 361 | 0.466 | 0.936 |
| ss_hot_rc_high | extracted core | 17.00 | -7.54 | +0.050 | 0.156 | 0.058 | 3.216 | 368 / 356 | 0.460 | 0.944 |
| ff_cold_rc_low | schematic | 18.93 | -9.63 | +0.145 | 0.156 | 0.082 | 3.160 | 363 / 346 | 0.414 | 1.110 |
| ff_cold_rc_low | extracted core | 17.79 | -8.17 | +0.058 | 0.027 | 0.060 | 3.136 | 354 / 336 | 0.412 | 1.120 |
| ff_cold_rc_high | schematic | 21.22 | -10.58 | +0.120 | 0.130 | 0.109 | 3.224 | 370 / 355 | 0.485 | 0.970 |
| ff_cold_rc_high | extracted core | 20.03 | -9.21 | +0.070 | 0.167 | 0.080 | 3.199 | 360 / 345 | 0.483 | 0.984 |
| ss_cold_rc_low | schematic | 18.32 | -9.43 | +0.104 | 0.135 | 0.078 | 3.103 | 349 / 327 | 0.351 | 1.127 |
| ss_cold_rc_low | extracted core | 17.10 | -7.94 | +0.042 | 0.038 | 0.059 | 3.039 | 344 / 322 | 0.347 | 1.132 |
| ss_cold_rc_high | schematic | 20.68 | -9.89 | +0.096 | 0.070 | 0.089 | 3.162 | 356 / 338 | 0.410 | 0.994 |
| ss_cold_rc_high | extracted core | 19.42 | -8.33 | +0.054 | 0.040 | 0.064 | 3.097 | 351 / 333 | 0.407 | 1.001 |
| ff_hot_rc_low | schematic | 16.91 | -7.59 | +0.115 | 0.071 | 0.055 | 3.273 | 380 / 367 | 0.461 | 1.067 |
| ff_hot_rc_low | extracted core | 15.58 | -6.40 | +0.044 | 0.024 | 0.041 | 3.250 | 372 / 359 | 0.457 | 1.075 |
| ff_hot_rc_high | schematic | 18.93 | -12.19 | +0.059 | 1.052 | 0.167 | 3.335 | 386 / 375 | 0.544 | 0.912 |
| ff_hot_rc_high | extracted core | 17.51 | -10.62 | +0.035 | 0.651 | 0.118 | 3.312 | 379 / 368 | 0.540 | 0.924 |

Around the extracted core the crossings miss these rows, each kept as a `design:` row in
`signoff/pending`:

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| ss_hot, resistors and capacitors low | gain (binding) | 14.78 dB | at least 15 dB |
| ff_hot, resistors and capacitors high | iip3 (binding) | -10.62 dBm | at least -10 dBm |
| ff_hot, resistors and capacitors high | iip3_spread | 0.65 dB | at most 0.5 dB |
| ff_hot, resistors and capacitors high | gain_spread | 0.118 dB | at most 0.1 dB |
| ff_hot, resistors and capacitors high | if_common_mode | 0.924 V | at least 0.95 V |
| ss_hot, resistors and capacitors high | if_common_mode | 0.944 V | at least 0.95 V |
| ss_cold, resistors and capacitors low | node_a and node_b | 0.347 V | at least 0.35 V |

The gain at ss_hot with low resistors and the IF common mode at ss_hot with high ones repeat the
review's figures (14.91 dB and 0.944 V there). ff_hot with high resistors is new and is now the
worst crossing: the loads' drop leaves the IF common mode at 0.924 V with node A at 0.540 V, the
quad runs close to triode at the upper tone level, the two levels read IIP3 0.65 dB apart, and the
lower of them is -10.62 dBm. ff_cold with high resistors, which the review found binding, reads
-9.21 dBm, inside the row. All of these follow the poly sheet through the bias current, which the
reference made from a poly resistor of the loads' kind is meant to cancel (the next step), so none
was mended here. The sideband difference stays at 0.07 dB or less at every crossing.

## Bias reference

With the benches' ideal 80 uA the pair current stays put while the loads follow the poly sheet, so
the gain and the loads' drop follow the sheet too. Around the extracted core the design of commit
11afbec read 14.78 dB at ss_hot with resistors and capacitors low and an IF common mode of 0.924 V
at ff_hot with them high, and its gain spanned 14.78 dB to 20.03 dB, 5.25 dB, over the seven corners
and the eight crossings (Crossings, above). The block now makes the reference itself from RREF, a
res_high_po strip of the loads' width (2.85 um by 91.5 um), which runs from its own port VDDR into
the diode MB1. The benches tie VDDR to VDD through a 0 V source, as they do VDDL, so dc reads the
reference current exactly and `supply_current` counts it. IBIAS stays a pin for observation, and
the benches feed it nothing.

### Hand calculation

The reference gives I_ref = (VDD - V_GS1) / R_REF. With V_GS1 = 0.656 V at tt and RREF at 10.3 kohm
(317.4 ohm a square over 32.2 squares and its head) that is 82 uA by hand, and the dc bench reads
79.9 uA. Every bias current is a mirror of it, so the pair carries 16 I_ref and the quad 0.297 of
that a side (Quad bias, above).

A sheet resistance rho moves RREF and the loads together. The loads' drop is I_q R_L, proportional
to (1 / rho) rho, so it no longer moves with the sheet. The gain goes as gm R_L, and in moderate
inversion (gm/ID of 12.8 /V, pair probe) gm goes as about I^0.7, so the gain goes as rho^0.3. At
the resistor corners (about 13 % low and 12 % high) that is -0.4 dB and +0.3 dB, against -1.2 dB
and +1.0 dB with a fixed current. With temperature, V_GS1 falls while the body's tc1 of 0.51e-3 /K
raises RREF, and the two about cancel, so the V/R reference keeps the temperature behaviour of the
ideal source: the gain still falls by about 2.1 dB from -40 C to 85 C, because gm/ID does.

A constant-gm reference (a beta multiplier with its resistor of the loads' kind) makes gm go as
1 / R_s, so the gain no longer moves with the sheet or the temperature. Its current then goes as
about rho^-1.4 and, with gm/ID falling as 1 / T, as T, so the loads' drop rises by about 19 % at 85 C
and falls by 22 % at -40 C. The IF common mode row (0.95 V to 1.2 V) leaves the drop 0.30 V to 0.55 V,
a ratio of 1.83, and with 0.47 V at tt the drop at ff_hot and at the low sheet would leave it. The
V/R reference was therefore drawn first and the constant-gm one simulated as the third attempt.

### Attempts

Each attempt ran conv and dc at the ten corners and at ff_hot_rc_high, the worst crossing before
the reference (`studies/postlayout/attempt.sh` or the reference runs, design of commit 4f65f94).
Attempt 3 adds devices, which attempt.sh cannot, so it ran from an edited copy of sizes.yaml through a
sizes reader without the check of RREF's ends, and neither copy is kept.
The targets on the block around the extracted core are the step's: gain at least 15.8 dB and IIP3
at least -9.2 dBm at every corner, supply at most 3.6 mA, every own dc row held and a gain spread of
at most 3 dB.

| Attempt | Reference | Netlist | Least gain (dB) | Gain spread (dB) | Least IIP3 (dBm) | Most supply (mA) | Least IF CM (V) | Outcome |
|---|---|---|---|---|---|---|---|---|
| 1 | V/R, RREF 2.85 x 91.5 um from VDDR into MB1 | extracted core | 15.44 (ss_hot_rc_low) | 4.01 | -8.67 (ff_cold_rc_high) | 3.53 (ss_hot_rc_low) | 0.985 (ff_hot_rc_high) | kept |
| 1 | | schematic | 16.84 (ss_hot_rc_low) | 3.83 | -10.26 (ff_cold_rc_high) | 3.59 (ss_hot_rc_low) | 0.975 (ff_hot_rc_high) | |
| 2 | as 1, loads 5 % longer (RL1.l and RL2.l 22.5 um) | extracted core | 15.78 (ss_hot_rc_low) | 4.00 | -8.84 (ff_cold_rc_high) | 3.53 (ss_hot_rc_low) | 0.960 (ff_hot_rc_high) | iip3_spread 0.64 dB and sideband -0.46 dB at ss_hot_rc_high |
| 2 | | schematic | 17.18 (ss_hot_rc_low) | 3.81 | -10.36 (ff_cold_rc_high) | 3.59 (ss_hot_rc_low) | 0.949 (ff_hot_rc_high) | |
| 3 | constant-gm: MB1 and MR2 (four times MB1) with RREF (2.85 x 10 um) under MR2, a PMOS mirror from VDDR and a start-up device on a divider | schematic | 17.20 (ss_cold) | 2.98 | -17.30 (ff_hot_rc_high) | 4.61 (ff_hot) | 0.780 (ff_hot_rc_high) | supply over 4 mA, IF CM 0.78 V to 1.21 V, quad current 231 uA at ss_cold |

Attempt 3 confirms the hand calculation: the gain spread falls to 2.98 dB, but its supply current
doubles from ss_cold to ff_hot (2.19 mA to 4.61 mA), which breaks the supply, the IF common mode, the quad current rows and, through
the quad's headroom, IIP3. Attempt 2 lifts the least gain by 0.34 dB, costs 0.17 dB of IIP3 at ff_cold_rc_high, and
the IIP3 spread and sideband rows of our own break at ss_hot_rc_high with the extracted core. Attempt
1 is the design. It meets every row of the specification and of our own around the extracted core
at the ten corners, IIP3 by 0.53 dB over the step's target, and it misses two targets of the step,
which stand as `design:` rows in `signoff/pending`: the least gain, 15.44 dB at ss_hot_rc_low (the
limit is 15 dB), and the spread of 4.01 dB. On the schematic, which CI judges while the block has no
layout, IIP3 at ff_cold_rc_high reads -10.26 dBm, under the limit, where the extracted core reads
-8.67 dBm (`gilbert_mixer:spec:iip3/schematic` in `signoff/pending`). All three attempts read
-10.26 dBm or less there.

### Figures at the ten corners

The schematic figures are those of the reference CI run (commit 4f65f94), the extracted-core ones
those of `build/a1x` (`assemble.py conv dc --corner ... --core build/own/gilbert_core.spice --decks
build/a1 --out build/a1x --jobs 6`, design of 4f65f94). The columns are those of Figures at the seven
corners, with the reference current added.

| Corner | Netlist | Gain (dB) | IIP3 (dBm) | Sideband (dB) | IIP3 spread (dB) | Gain spread (dB) | Supply (mA) | Quad on / off (uA) | Node A (V) | IF CM (V) | Reference (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 18.71 | -8.65 | +0.102 | 0.074 | 0.069 | 3.224 | 369 / 355 | 0.441 | 1.023 | 79.9 |
| tt | extracted core | 17.40 | -7.28 | +0.042 | 0.042 | 0.053 | 3.183 | 362 / 347 | 0.438 | 1.033 | 79.9 |
| tt_cold | schematic | 19.91 | -9.77 | +0.133 | 0.134 | 0.085 | 3.149 | 358 / 340 | 0.414 | 1.051 | 79.7 |
| tt_cold | extracted core | 18.71 | -8.21 | +0.047 | 0.005 | 0.054 | 3.105 | 350 / 332 | 0.412 | 1.061 | 79.7 |
| tt_hot | schematic | 17.79 | -7.96 | +0.092 | 0.017 | 0.061 | 3.235 | 372 / 359 | 0.464 | 1.004 | 79.1 |
| tt_hot | extracted core | 16.37 | -6.68 | +0.042 | 0.021 | 0.048 | 3.197 | 365 / 352 | 0.459 | 1.014 | 79.1 |
| ss_cold | schematic | 19.45 | -9.67 | +0.095 | 0.133 | 0.081 | 3.032 | 340 / 321 | 0.377 | 1.075 | 77.5 |
| ss_cold | extracted core | 18.21 | -8.01 | +0.026 | 0.024 | 0.051 | 2.970 | 336 / 316 | 0.373 | 1.080 | 77.5 |
| ss_hot | schematic | 17.31 | -7.68 | +0.075 | 0.066 | 0.056 | 3.120 | 356 / 342 | 0.424 | 1.027 | 77.1 |
| ss_hot | extracted core | 15.84 | -6.28 | -0.024 | 0.066 | 0.038 | 3.068 | 351 / 337 | 0.418 | 1.034 | 77.1 |
| ff_cold | schematic | 20.36 | -9.91 | +0.140 | 0.107 | 0.091 | 3.271 | 376 / 360 | 0.456 | 1.026 | 81.8 |
| ff_cold | extracted core | 19.19 | -8.47 | +0.101 | 0.068 | 0.059 | 3.245 | 366 / 350 | 0.454 | 1.039 | 81.8 |
| ff_hot | schematic | 18.23 | -8.63 | +0.104 | 0.143 | 0.073 | 3.354 | 389 / 377 | 0.509 | 0.980 | 81.1 |
| ff_hot | extracted core | 16.85 | -7.49 | +0.061 | 0.116 | 0.058 | 3.331 | 381 / 369 | 0.505 | 0.990 | 81.1 |
| ss_hot_rc_low | schematic | 16.84 | -7.19 | +0.111 | 0.055 | 0.053 | 3.587 | 412 / 395 | 0.413 | 1.033 | 89.0 |
| ss_hot_rc_low | extracted core | 15.44 | -6.04 | +0.037 | 0.040 | 0.052 | 3.525 | 406 / 389 | 0.407 | 1.041 | 89.0 |
| ss_hot_rc_high | schematic | 17.63 | -8.02 | +0.052 | 0.064 | 0.057 | 2.784 | 316 / 303 | 0.433 | 1.024 | 68.5 |
| ss_hot_rc_high | extracted core | 16.06 | -6.37 | -0.017 | 0.054 | 0.043 | 2.739 | 312 / 299 | 0.427 | 1.029 | 68.5 |
| ff_cold_rc_high | schematic | 20.67 | -10.26 | +0.115 | 0.094 | 0.093 | 2.907 | 332 / 317 | 0.464 | 1.024 | 72.5 |
| ff_cold_rc_high | extracted core | 19.45 | -8.67 | +0.048 | 0.038 | 0.067 | 2.888 | 323 / 308 | 0.463 | 1.036 | 72.5 |

The gain spans 16.84 dB to 20.67 dB on the schematic and 15.44 dB to 19.45 dB with the extracted core.
At a given corner the extraction takes 1.17 to 1.57 dB of gain and adds 1.14 to 1.66 dB of IIP3, as
before. The reference current runs from 68.5 uA (ss_hot_rc_high) to 89.0 uA (ss_hot_rc_low) against
its row of our own, 64 uA to 96 uA, and the supply current follows it.

### The other crossings

The five crossings that are not corners of the sign-off ran once with the reference (`signoff sim
signoff/crossings.toml` into `build/x2` and `build/a1`, and `assemble.py` into `build/x2x` and
`build/a1x`, design of 4f65f94).

| Corner | Netlist | Gain (dB) | IIP3 (dBm) | Sideband (dB) | IIP3 spread (dB) | Gain spread (dB) | Supply (mA) | Quad on / off (uA) | Node A (V) | IF CM (V) | Reference (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rc_low | schematic | 19.01 | -9.22 | +0.155 | 0.123 | 0.079 | 3.504 | 398 / 376 | 0.370 | 1.076 | 89.7 |
| ss_cold_rc_low | extracted core | 17.81 | -7.79 | +0.099 | 0.049 | 0.065 | 3.430 | 391 / 369 | 0.366 | 1.083 | 89.7 |
| ss_cold_rc_high | schematic | 19.75 | -9.96 | +0.061 | 0.112 | 0.082 | 2.694 | 299 / 281 | 0.382 | 1.074 | 68.8 |
| ss_cold_rc_high | extracted core | 18.44 | -8.20 | +0.032 | 0.043 | 0.061 | 2.640 | 296 / 279 | 0.378 | 1.079 | 68.8 |
| ff_cold_rc_low | schematic | 19.93 | -9.44 | +0.159 | 0.096 | 0.087 | 3.780 | 438 / 420 | 0.446 | 1.030 | 94.8 |
| ff_cold_rc_low | extracted core | 18.79 | -8.24 | +0.112 | 0.045 | 0.067 | 3.744 | 425 / 407 | 0.444 | 1.043 | 94.8 |
| ff_hot_rc_low | schematic | 17.77 | -7.87 | +0.124 | 0.085 | 0.064 | 3.858 | 450 / 437 | 0.494 | 0.986 | 93.7 |
| ff_hot_rc_low | extracted core | 16.47 | -6.95 | +0.072 | 0.051 | 0.053 | 3.826 | 440 / 427 | 0.490 | 0.998 | 93.7 |
| ff_hot_rc_high | schematic | 18.53 | -9.27 | +0.094 | 0.225 | 0.082 | 2.992 | 345 / 335 | 0.521 | 0.975 | 72.1 |
| ff_hot_rc_high | extracted core | 17.09 | -7.92 | +0.077 | 0.176 | 0.058 | 2.974 | 339 / 328 | 0.517 | 0.985 | 72.1 |

Every row of the specification and of our own holds at these crossings with the extracted core, the
seven misses of the design before the reference included. The low sheet at ff raises the supply to
3.83 mA at ff_hot_rc_low with the extracted core, inside the 4 mA limit and over the step's 3.6 mA,
which binds only at the ten corners. On the schematic IIP3 at ss_cold_rc_high reads -9.96 dBm.

### Start-up and mismatch

The reference has one operating point, a resistor into a diode, so it needs no start-up circuit. The
start-up probe ramps VDD, VDDL and VDDR from 0 to 1.5 V in 1 us with the LO running (`signoff sim
studies/probes/amplifier.toml startup --schematic --corner tt,ss_cold,ff_hot --out build/startup`):
the reference current settles to 79.9, 77.5 and 81.1 uA within 1 us of the start, its period mean never
falls below those values after the ramp, and the quad current, node A and VBP settle as before.
Over the 40 mismatch samples of dc at tt (`signoff sim signoff/gilbert_mixer.toml dc --schematic
--samples 40 --corner tt -j 4 --out build/dc40`, read by `studies/postlayout/samples.py`) the
reference current has a sigma of 0.30 uA (79.4 uA to 80.6 uA), and every dc row holds in every
sample: the supply at most 3.41 mA, the quad current 312 uA to 421 uA with the LO running, node A at
least 0.381 V, the IF common mode at least 0.958 V and VR - VM within -7.4 mV and +4.2 mV.

## Extracted block

With gilbert_mixer drawn whole (the layout document), `signoff run` judges every row on the
project's reduced extraction of the block. The figures below are those of `make views layout
extraction` and `signoff run signoff/gilbert_mixer.toml` in a clean clone of commit f252489, beside
the schematic (reference CI run, commit 4f65f94) and the block around the extracted core (`build/a1x`,
design of 4f65f94). Every row of the specification and of our own holds at the ten corners. The
offset rows wait for their bench. The ten corners are all at 1.5 V and no supply tolerance is
claimed. At 5 % under 1.5 V the gain at ss_hot_rc_low falls under the 15 dB row.

The table's conv figures were read without the IF low-pass and the pivot tolerance of Numerical
floor of conv. A clean clone of commit c8432ce, which reads through the low-pass at the default
tolerance, drew a good extraction and read every IIP3 within 0.02 dB of the table, the IIP3 spread at
most 0.114 dB and the sideband within -0.039 dB to +0.056 dB, with the least gain 15.296 dB at
ss_hot_rc_low. A clean clone of commit 383f036, at `pivrel=0.1` as well, read the IIP3 from
-8.559 dBm (ff_cold_rc_high) to -5.917 dBm, the IIP3 spread at most 0.113 dB, the sideband within
-0.036 dB to +0.056 dB and the least gain 15.295 dB at ss_hot_rc_low.

| Corner | Netlist | Gain (dB) | IIP3 (dBm) | Sideband (dB) | IIP3 spread (dB) | Gain spread (dB) | Supply (mA) | Quad on / off (uA) | Node A (V) | IF CM (V) | Reference (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 18.71 | -8.65 | +0.102 | 0.074 | 0.069 | 3.224 | 369 / 355 | 0.441 | 1.023 | 79.9 |
| tt | extracted core | 17.40 | -7.28 | +0.042 | 0.042 | 0.053 | 3.183 | 362 / 347 | 0.438 | 1.033 | 79.9 |
| tt | extracted block | 17.26 | -7.14 | +0.034 | 0.010 | 0.049 | 3.169 | 362 / 348 | 0.435 | 1.031 | 79.5 |
| tt_cold | schematic | 19.91 | -9.77 | +0.133 | 0.134 | 0.085 | 3.149 | 358 / 340 | 0.414 | 1.051 | 79.7 |
| tt_cold | extracted core | 18.71 | -8.21 | +0.047 | 0.005 | 0.054 | 3.105 | 350 / 332 | 0.412 | 1.061 | 79.7 |
| tt_cold | extracted block | 18.59 | -8.08 | +0.035 | 0.007 | 0.060 | 3.091 | 349 / 333 | 0.408 | 1.059 | 79.3 |
| tt_hot | schematic | 17.79 | -7.96 | +0.092 | 0.017 | 0.061 | 3.235 | 372 / 359 | 0.464 | 1.004 | 79.1 |
| tt_hot | extracted core | 16.37 | -6.68 | +0.042 | 0.021 | 0.048 | 3.197 | 365 / 352 | 0.459 | 1.014 | 79.1 |
| tt_hot | extracted block | 16.20 | -6.54 | +0.035 | 0.011 | 0.045 | 3.185 | 365 / 353 | 0.456 | 1.012 | 78.8 |
| ss_cold | schematic | 19.45 | -9.67 | +0.095 | 0.133 | 0.081 | 3.032 | 340 / 321 | 0.377 | 1.075 | 77.5 |
| ss_cold | extracted core | 18.21 | -8.01 | +0.026 | 0.024 | 0.051 | 2.970 | 336 / 316 | 0.373 | 1.080 | 77.5 |
| ss_cold | extracted block | 18.07 | -7.94 | +0.029 | 0.024 | 0.058 | 2.954 | 334 / 316 | 0.370 | 1.080 | 77.2 |
| ss_hot | schematic | 17.31 | -7.68 | +0.075 | 0.066 | 0.056 | 3.120 | 356 / 342 | 0.424 | 1.027 | 77.1 |
| ss_hot | extracted core | 15.84 | -6.28 | -0.024 | 0.066 | 0.038 | 3.068 | 351 / 337 | 0.418 | 1.034 | 77.1 |
| ss_hot | extracted block | 15.66 | -6.13 | -0.039 | 0.057 | 0.039 | 3.054 | 350 / 337 | 0.416 | 1.033 | 76.8 |
| ff_cold | schematic | 20.36 | -9.91 | +0.140 | 0.107 | 0.091 | 3.271 | 376 / 360 | 0.456 | 1.026 | 81.8 |
| ff_cold | extracted core | 19.19 | -8.47 | +0.101 | 0.068 | 0.059 | 3.245 | 366 / 350 | 0.454 | 1.039 | 81.8 |
| ff_cold | extracted block | 19.06 | -8.33 | +0.057 | 0.015 | 0.079 | 3.234 | 367 / 351 | 0.449 | 1.036 | 81.4 |
| ff_hot | schematic | 18.23 | -8.63 | +0.104 | 0.143 | 0.073 | 3.354 | 389 / 377 | 0.509 | 0.980 | 81.1 |
| ff_hot | extracted core | 16.85 | -7.49 | +0.061 | 0.116 | 0.058 | 3.331 | 381 / 369 | 0.505 | 0.990 | 81.1 |
| ff_hot | extracted block | 16.69 | -7.37 | +0.056 | 0.114 | 0.055 | 3.320 | 381 / 370 | 0.502 | 0.988 | 80.8 |
| ss_hot_rc_low | schematic | 16.84 | -7.19 | +0.111 | 0.055 | 0.053 | 3.587 | 412 / 395 | 0.413 | 1.033 | 89.0 |
| ss_hot_rc_low | extracted core | 15.44 | -6.04 | +0.037 | 0.040 | 0.052 | 3.525 | 406 / 389 | 0.407 | 1.041 | 89.0 |
| ss_hot_rc_low | extracted block | 15.30 | -5.91 | +0.028 | 0.029 | 0.036 | 3.507 | 405 / 389 | 0.406 | 1.039 | 88.6 |
| ss_hot_rc_high | schematic | 17.63 | -8.02 | +0.052 | 0.064 | 0.057 | 2.784 | 316 / 303 | 0.433 | 1.024 | 68.5 |
| ss_hot_rc_high | extracted core | 16.06 | -6.37 | -0.017 | 0.054 | 0.043 | 2.739 | 312 / 299 | 0.427 | 1.029 | 68.5 |
| ss_hot_rc_high | extracted block | 15.87 | -6.22 | -0.044 | 0.070 | 0.035 | 2.727 | 311 / 299 | 0.425 | 1.029 | 68.3 |
| ff_cold_rc_high | schematic | 20.67 | -10.26 | +0.115 | 0.094 | 0.093 | 2.907 | 332 / 317 | 0.464 | 1.024 | 72.5 |
| ff_cold_rc_high | extracted core | 19.45 | -8.67 | +0.048 | 0.038 | 0.067 | 2.888 | 323 / 308 | 0.463 | 1.036 | 72.5 |
| ff_cold_rc_high | extracted block | 19.33 | -8.56 | +0.042 | 0.037 | 0.067 | 2.879 | 324 / 310 | 0.457 | 1.034 | 72.2 |

Against the block around the extracted core, the drawn block loses 0.12 dB to 0.20 dB of gain and
gains 0.08 dB to 0.15 dB of IIP3 at every corner, and its supply and quad currents move by 0.6 % or
less, so no figure moves by more than 0.3 dB or 2 %. Node A sits 1 mV to 5 mV lower and the IF common
mode within 3 mV of it. The gain spans 15.30 dB (ss_hot_rc_low) to 19.33 dB (ff_cold_rc_high), 4.03
dB, and the least gain stays under the reference step's 15.8 dB target (Bias reference).

The first drawing of the block, which was not committed, did not hold the bias (its `signoff run` and the
edited runs in `build/exp`). Its GND reached the mirrors of IBIAS (MB1,
MB2, MB4, MA9) through 42 ohm each on average, against 0.6 ohm to the pair's sources (`python3 -m
elemixsizer.parasitics resistance build/extracted/gilbert_mixer.spice GND:RFP,RFN GND:IBIAS`), so
the replica MB2 ran at a lower current than the pair it copies and the VBP loop set the bleeders off
by the same share. The quad current rose to 470 uA a side at tt and the IF common mode fell to 0.889
V, under its row at every corner. With the resistance of GND alone removed from that extraction
(`parasitics edit --no-resistance GND`) dc read 349 uA and 1.047 V, which located the cause, and the
block now carries wide GND and VDD straps from the bias bands to the core's GND plate and VDD strap.

## Open misses

- The IIP3 margin after extraction rests on the RF gates' wiring resistance. Without the gates'
  resistance and capacitance the block around the extracted core reads -10.02 dBm at ff_cold, and
  the part of the rise that the lumped input pole does not explain has not been split (RF gates).
- The bias reference leaves the least gain with the extracted core at 15.44 dB (ss_hot_rc_low)
  against the 15.8 dB target and the gain spread over the ten corners at 4.01 dB against 3 dB,
  after three recorded attempts (Bias reference). On the schematic IIP3 at ff_cold_rc_high reads
  -10.26 dBm, under the limit, while the extracted core reads -8.67 dBm.
- The drawn block's least gain is 15.30 dB at ss_hot_rc_low and its gain spread 4.03 dB over the ten
  corners (Extracted block). The reduced extraction that the sign-off simulates agrees with signoff's full
  extraction of the whole block at tt and has not been compared at ss_hot and ff_cold.
- The supply current reaches 3.83 mA at ff_hot_rc_low with the extracted core, a crossing outside
  the sign-off, 0.17 mA from the limit before the rest of the block is drawn.
- With VBP held ideal the sidebands still differ by 0.03 dB to 0.06 dB at the upper level on the
  schematic (a5b, loop attempts, commit 860eb3f), and the extracted core reads 0.03 dB to 0.06 dB
  (final run, commit 11afbec) where the schematic reads 0.08 dB to 0.14 dB (CI run). Neither part
  has been split by cause.
- The schematic keeps 0.09 dB of IIP3 at ff_cold and the gain spread is 0.089 dB there against its
  0.1 dB row (CI run). The margin of this step is judged with the extracted core.
- `parasitics edit --no-resistance RFP RFN` writes a netlist on which the transient stops with
  "timestep too small". The gate split used a netlist with the resistance scaled instead.
- The core's offset with no mismatch is -0.086 mV at tt (CI run, landed core -0.001 mV), inside its
  0.3 mV row, and its cause has not been split.
- Over 40 mismatch samples at ff_hot on the sizes of commit 3d323a2 (Characterisation of the
  re-sized mixer on the schematic, Quad current under mismatch) the LO-off quad current of one side
  fell to 243 uA (seed 15), under the 250 uA floor of the dc row, and the LO-on against LO-off
  change exceeded 15 % in two samples. That run was not repeated for these sizes, and no corner but
  tt has run with mismatch.
- The symmetric core extracted with a larger GND mesh than the core before it (6901 resistors
  against 4876), and its transient cost 2.3 times as much a step (recorded with commit b5595cb). The
  present core's signoff extraction has 7805 resistors in all (CI run).
- The sizing attempts A to X ran on a copy of the circuit without junction areas, which reads about
  0.5 dB more gain than the xschem netlist. The attempts after extraction ran on the xschem netlist.
