# First-cut sizes of the Gilbert mixer

These are the sizes in `design/gilbert_mixer/sizes.yaml` before the tool sizes anything.
They come from the hand calculation below, at tt and 27 C, with device data read off
`benches/first_cut/devices_tt.sp` (run by `benches/first_cut/run.sh devices_tt.sp`). The
sizing in a later step replaces them, and verify holds its predictions to ngspice.

## Circuit

The RF pair M1 and M2 has its sources on GND, as in Fig. 3 of "Low Noise And High Gain CMOS
Down Conversion Mixer" (section II) without the inductors. The bleeders M7 and M8 feed most
of each pair current into nodes A (SA) and B (SB), and the quad (M3 to M6) carries the rest
to the loads. The IFP-drain devices are M3 and M5, the IFN-drain devices M4 and M6.

The bias mirror takes IBIAS into the diode MB1, whose gate also biases the RF gates through
RB1 and RB2, so M1 and M2 mirror MB1. MB2 copies the same current into the PMOS diode MB3,
which sets the bleeder gate (VBP). MB4 feeds a small current through MB5, a diode-connected
replica of one quad device, into RX. The quad gate bias VLO is then the replica's VGS above
the drop on RX, so the static node A sits near that drop. RO1 and RO2 carry VLO to the quad
gates.

| Net | Set by | First-cut value |
|---|---|---|
| IBIAS | reference current into MB1 | 140 uA |
| VBP | MB3 diode at 70 uA | 0.72 V |
| VLO | MB5 diode at 35 uA on RX | 1.00 V |
| VX (replica of node A) | 35 uA in RX | 0.35 V |

## Current budget

The budget is 4 mA including the reference. Each pair device gets 1.4 mA, so the pair takes
2.8 mA. The reference (140 uA), the VBP branch (70 uA) and the LO bias stack (35 uA) add
0.245 mA. The total of 3.05 mA leaves 0.95 mA (24 %) for corners and for the rise of the
mean current with the LO running.

## Pair

M1 runs at a gm/ID of 12, a compromise between gain per current and the expansive third
order of a pseudo-differential pair in weak inversion. At L = 0.35 um and VDS = 0.4 V the
device data give 8.75 uA/um at that gm/ID (VGS near 0.67 V), so 1.4 mA needs W = 160 um,
drawn as 2 units of 10 fingers of 8 um. That gives gm1 = 12 x 1.4 mA = 16.8 mS. MB1 is two
of the same fingers (16 um), so the mirror ratio is 10 and IBIAS is 140 uA.

## Bleed ratio

The plan's probe at 93 % bleed left the quad 0.105 mA and gave an IIP3 near -12 dBm at tt,
below the -10 dBm row. We take 80 %, so each bleeder gives 1.12 mA and the quad carries
0.28 mA a side, 2.7 times the probe's. The quad's input conductance then rises by the same
factor against node A's capacitance, which is the term that limited IIP3. The lower ratio
also keeps the quad alive under mismatch. If both bleeders are 4 % strong (45 uA more), the
quad keeps 0.235 mA (84 %), where the probe's quad would have lost more than half.

Each bleeder is a pfet_01v8_lvt of L = 0.5 um at a gm/ID of 5.5, which keeps its noise and
its current mismatch low. The device data give 7.8 uA/um there (VSG near 0.75 V), so
1.12 mA needs 144 um, drawn as 2 units of 8 fingers of 9 um. MB3 is one such finger
(ratio 16), and MB2 is one 8 um NMOS finger (70 uA).

## Quad

Each quad device carries half the quad current at the LO zero crossing, 0.14 mA. We bias
it near threshold, at about 2.9 uA/um (gm/ID near 17.5), so W = 48 um at L = 0.35 um, drawn
as 2 units of 4 fingers of 6 um. The gate area of 16.8 um2 a device sets the flicker relation
of equation (1) of the same paper. The gate capacitance on each LO node (two devices) is
under 0.3 pF, about 290 ohm at 1.845 GHz against the 50 ohm source, so the LO reaches the
gates with little loss. MB5 is 12 um at 35 uA, the same density as a quad device.

## Node A with the LO running

The static node A sits near VX, 0.35 V to 0.40 V. With the LO running node A follows the
higher of the two quad gates, so its mean rises. The first-cut run (`benches/first_cut/run.sh`,
deck `mixer_lo_on.sp` at tt and 27 C) gave 0.403 V static and 0.535 V mean with the LO on, a rise of 0.13 V.
M1 keeps VDS well above its VDSAT of about 0.15 V at either value. The quad drain sits at
the IF common mode, 1.21 V mean with the LO on, so each quad device has at least 0.6 V of
VDS when it conducts.

## Loads

RL is set by the drop at the design quad current, 0.45 V at 0.28 mA, so RL = 1.6 kohm. The
differential IF load is 20 kohm, so each side sees RL in parallel with 10 kohm, 1.38 kohm.

The loads are sized by area for offset. The kit gives res_high_po a mismatch coefficient of
2.06 % um and res_xhigh_po 4.64 % um. Each load is two parallel res_high_po strips of
2.85 um by 27 um (3.3 kohm each in the first-cut run's model, 1.6 kohm together), 154 um2
in all, so sigma(dR/R) of one load is 0.17 % and of the pair difference 0.24 %. With 0.45 V
across the loads that is 1.1 mV of offset sigma. The same loads in res_xhigh_po at 33 um2
would give about 5 mV. The bias resistors carry no signal current, so they are narrow
res_xhigh_po (RB 21.7 kohm, RO 5.4 kohm, RX 10.8 kohm in the same model).

## Gain

The gain model is Av = (2/pi) gm1 R_eff eta_A eta_sw. With gm1 = 16.8 mS, R_eff = 1.38 kohm,
eta_A near 0.86 (node A's 0.3 pF against the quad's conductance) and eta_sw near 0.8, the
hand value is 10.2, or 20.1 dB. The first-cut run gave 0.0910 V of IF at 5 MHz for 10 mV
of differential RF, 9.1 or 19.2 dB. The 0.9 dB between them is mostly the lower quad current
in the run (0.18 mA a side against 0.28 mA), which lowers eta_A. The bleeders run at a larger
VSD than their mirror MB3 and so carry more than the mirror ratio, and the quad gets the
difference. The next sizing step takes the mirror's VDS into account. The run leaves
4.2 dB over the 15 dB row at tt. The mean supply current in the same run was 2.98 mA with the reference.

## Corners

The same deck at the seven corners of the specification (`benches/first_cut/corners.sh`,
on the schematic netlist, one IF period after 40 ns of settling) gave the table below. The
gain is the IF at 5 MHz over the 10 mV differential RF EMF, which the gates see nearly
whole because the block's input is high-impedance at the pins.

| Corner | Temp (C) | IF at 5 MHz (V) | Gain (dB) | Mean supply current (mA) | Mean node A (V) | Mean IFP (V) |
|---|---|---|---|---|---|---|
| tt | 27 | 0.0910 | 19.2 | 2.975 | 0.535 | 1.209 |
| tt | -40 | 0.1073 | 20.6 | 2.936 | 0.513 | 1.198 |
| tt | 85 | 0.0803 | 18.1 | 3.000 | 0.552 | 1.221 |
| ss | -40 | 0.1064 | 20.5 | 2.908 | 0.481 | 1.155 |
| ss | 85 | 0.0796 | 18.0 | 2.974 | 0.522 | 1.182 |
| ff | -40 | 0.1075 | 20.6 | 2.965 | 0.546 | 1.241 |
| ff | 85 | 0.0800 | 18.1 | 3.028 | 0.585 | 1.263 |

The worst gain is at 85 C, 3.0 dB over the row, and the current stays under 3.1 mA. These
are schematic figures from a short window, not the conv bench, so they only show that the
first cut is a working starting point.

## Quad current under mismatch

The quad current is the small difference between the pair current and the bleeder current,
so mirror mismatch moves it much more than either. The same deck with the kit's mismatch at
tt (`benches/first_cut/mismatch.sh 12`, seeds 1 to 12, corner `tt_mm`) gave these figures:

| Figure | Mean | Sigma | Worst of 12 |
|---|---|---|---|
| Quad current a side, from the mean IFP drop (mA) | 0.169 | 0.030 | 0.122 |
| Gain (dB) | 19.0 | 0.38 | 18.2 |

The quad current spreads by 18 % (one sigma). Its sigma of 0.030 mA is 2.7 % of the
bleeder current. A hand estimate from the kit's VT mismatch coefficients and the areas of
MB2 and MB3 (2.8 and 4.5 um2) gives 4.8 %, so the hand figure is pessimistic by about 1.8
times, and the Pelgrom tables will settle it. MB1 moves the pair and the bleeders together
and so matters little here. The gain moves much less because it
is set mainly by gm1 and RL. Twelve samples are enough to show the size of the spread, not
its tail, so the sizing must bound the bleed ratio by this sigma, and verify must run the
gain, IIP3 and current benches with mismatch.

## Offset

The offset follows the load mismatch above (1.1 mV sigma) and the quad threshold mismatch.
The kit's lvt NMOS coefficient gives sigma(VT) of about 1.3 mV for one 16.8 um2 quad device,
so a pair of switches differs by 1.9 mV. Seen as a duty-cycle error of a 0.6 V differential
LO, that moves the IF by 0.45 V x 1.9 mV / (pi x 0.6 V) for each pair, about 0.5 mV, so the
loads dominate and the sum is well under the 10 mV row.

## Not covered here

IIP3, the corners and the Monte Carlo rows are not calculated by hand. The IIP3 model, the
sizing over corners and verify come in later steps.
