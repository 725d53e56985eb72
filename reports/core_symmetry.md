# Symmetry of the drawn core

`gilbert_core` as landed at commit 327e250 gave -6.59 mV of IF offset (IFP - IFN) at tt with no
mismatch once extracted, against 0 on the schematic. Half of it came from unequal LO coupling into
the common-source nodes SA and SB, and half from the way Magic's resistance extraction joins the
substrate terminals of fingers across rows. The mended core gives -0.0013 mV, and the core_offset
row of our own now holds it within 0.3 mV at tt, ss_cold and ff_hot in every sign-off run
(-0.0013, -0.0055 and +0.0015 mV, `signoff sim signoff/gilbert_mixer.toml core_offset`). Two
extractions of the same layout differ by up to 0.001 mV here, so CI's run of commit b5595cb read
-0.0008, -0.0054 and +0.0005 mV.

## Bench

`benches/mixer/core_offset.spice` is written by `elemixsizer emit` and netlisted by xschem. It
drives the core alone from ideal sources at the block's operating point at tt (RF gates 0.675 V,
LO bias 0.969 V, VBP 0.826 V, from `sizes.yaml`), with 50 ohm RF terminations on a common bias,
the LO at -3 dBm from 50 ohm a side, and 1.3 kohm with 1 pF on each IF node. It prints the mean and
rms of IFP - IFN over nine LO periods after 20 ns, the mean of SA and SB, and the supply current.
With the tt bias held at ss_cold and ff_hot the core draws 0.95 and 3.3 mA against 2.1 mA at tt, so
the three corners of the row take the quad from softly to hard driven. A layout asymmetry adds the
same kind of error at every corner, so the other four corners are not run.

The window was checked on the mended core at tt: 40 ns of settling and 37 periods read the same
offset within 0.0003 mV, on the nominal run and on mismatch seeds 1 to 3, and 80 ns of settling
within 0.0005 mV.

## Experiments

Each experiment edits a copy of signoff's extraction with `python3 -m elemixsizer.parasitics edit`
and runs the bench at tt with `studies/symmetry/experiment.py`, which loads the models as signoff
does. Both are run together by

    sh studies/symmetry/run.sh EXTRACTED_NETLIST OUTPUT_FOLDER

The before netlist is `signoff extract signoff/gilbert_mixer.toml gilbert_core` after
`make views layout` in a checkout of commit 327e250. The after netlist is the same on this commit.
The nominal run of `experiment.py` agrees with `signoff sim` to 0.0003 mV.

| Netlist | Before (mV) | After (mV) |
|---|---|---|
| as extracted | -6.591 | -0.0013 |
| all capacitors removed | -3.306 | -0.0003 |
| all resistors shorted | -3.278 | -0.0016 |
| capacitors removed, GND resistors shorted | 0.002 | 0.0005 |
| LOP and LON coupling into SA, and into SB, set to their mean | -3.433 | -0.0014 |
| IFP and IFN coupling into SA, and into SB, set to their mean | -6.589 | 0.0062 |
| capacitors removed, quad substrate terminals tied to GND | 0.002 | 0.0005 |
| capacitors removed, substrate of the LOP-gated quad tied | -3.677 | 0.0008 |
| capacitors removed, substrate of the LON-gated quad tied | 0.371 | -0.0005 |
| capacitors removed, pair substrate terminals tied to GND | 0.002 | 0.0005 |

The capacitive half came from the gate channel of the quad. LOP and LON run in met2 between the
two quad rows, LOP beside the top track of the lower row (SB) and LON beside the bottom track of
the upper row (SA). LON thus coupled 1.03 fF more into SA than LOP did, and LOP 0.64 fF more into
SB than LON. Evening those four couplings removes the capacitive half, as the issue found on the
core before it was re-sized, while evening the IF-to-source couplings changes nothing.

The resistive half came from the substrate. Magic gives each finger a substrate terminal in the
GND mesh, and fingers drawn at the same x share one terminal node, whatever their row. In the
before layout the inner quad units (M4 and M5, both LON-gated) stood over the pair's inner units,
which were both M2, so the substrate of the LON devices hung on the B side's pair fingers. Tying
either the LON devices' substrate or the pair's substrate to the port removes it, and tying the
LOP devices' substrate leaves it.

## Mending

Three changes to the layout writer mend it at the cause.

- The track next to a gate channel is the rail, or the IF drains in a row without one. Both quad
  rows put IFN next to the LO channel, so LOP and LON couple alike into it and into the sources
  further out. The RF and VBP gates face the GND and VDD tracks.
- Every row is its own mirror image about the centre line with the A and B sides exchanged. The
  quad already was. The pair and the bleeders now take four units a device, M1 M2 M2 M1 M2 M1 M1
  M2, which keeps a common centroid. The substrate nodes that Magic shares between rows then join
  each quad device to a mirror-image pair finger on each side.
- A source on GND takes the inner stripes of its unit. With the pair in four units, Magic gave
  each finger whose source was a unit's edge stripe about 92 ohm to GND against 13 ohm for the
  others, which cut the core current by 5 %. No other stripe shows this, so the quad and the
  bleeders keep their sources outside.

`tests/test_layout_emit.py` holds every row and every drawn unit to its mirror image.

## Wiring figures

From `sh studies/symmetry/figures.sh NETLIST`. The resistance is taken from the port's node to
each device terminal on its own, then averaged, and to all the terminals joined.

| Path | Before, A side | Before, B side | After, A side | After, B side |
|---|---|---|---|---|
| SA or SB to the pair's drains, mean / joined (ohm) | 13.39 / 2.04 | 13.15 / 2.02 | 54.77 / 3.23 | 54.05 / 3.09 |
| SA or SB to the bleeders' drains (ohm) | 70.58 / 11.01 | 69.46 / 10.49 | 70.03 / 10.54 | 69.79 / 10.54 |
| GND to the pair's sources, M1 or M2 (ohm) | 11.55 / 1.37 | 11.56 / 1.40 | 13.42 / 1.54 | 13.42 / 1.54 |
| SA to the LOP-gated against the LON-gated quad (ohm) | 11.79 / 11.52 | | 11.52 / 11.25 | |
| SB to the LOP-gated against the LON-gated quad (ohm) | 12.05 / 11.78 | | 11.43 / 11.16 | |
| IFP to the LOP-gated against the LON-gated quad (ohm) | 11.42 / 11.26 | | 11.37 / 11.22 | |
| IFN to the LOP-gated against the LON-gated quad (ohm) | 11.33 / 11.18 | | 11.98 / 11.83 | |
| RFN to SA against RFP to SB (fF) | 1.92 | 0.26 | 0.34 | 0.28 |
| RFP to SA against RFN to SB (fF) | 3.65 | 3.55 | 3.44 | 3.54 |
| VBP to SA against VBP to SB (fF) | 2.35 | 4.21 | 2.33 | 2.37 |
| LON to SA against LOP to SA (fF) | 3.93 | 2.90 | 3.04 | 2.85 |
| LOP to SB against LON to SB (fF) | 3.73 | 3.10 | 2.85 | 3.04 |

The pair's drains now take the edge stripes, where the same extraction effect puts 94 ohm in
series with half the fingers' drains. That raises the mean drain figure, but drain resistance barely moves a
saturated finger's current, which stays within 1.4 % of the schematic's (2.125 mA against 2.156 mA
at tt). LON still couples 0.19 fF more than LOP into each source node, because the SA and
SB trunks cross the inner LON-gated gate blocks, but it does so equally on both sides, and the
offset does not move.

## Under mismatch

Forty fixed-seed samples at tt (`signoff sim signoff/gilbert_mixer.toml core_offset --corner tt
--samples 40`, and with `--schematic`), the statistics over the 40 samples:

| Netlist | Mean (mV) | Sigma (mV) |
|---|---|---|
| schematic | -0.34 | 1.90 |
| extracted, before | -6.49 | 2.92 |
| extracted, after | -0.30 | 3.12 |
| after, capacitors removed | -0.22 | 2.17 |
| after, capacitors on SA and SB removed | -0.20 | 2.18 |
| after, capacitors on LOP and LON removed | -0.32 | 3.08 |
| after, resistors shorted | -0.30 | 2.92 |

The rows below the schematic come from `python3 studies/symmetry/experiment.py
benches/mixer/core_offset.spice NETLIST ... --seeds 40`, which draws the same mismatch for a
seed as signoff does (seeds 1 to 3 agree within 0.0005 mV). The mean now matches the schematic's
within its error (about 0.5 mV with 40 samples). The sigma does not. It is 3.12 mV against
1.90 mV, and removing only the capacitance of SA and SB brings it to 2.18 mV, about 1.3 times
the statistical error (11 %) above the schematic's figure. The spread comes from the 110 fF of wiring on each
common-source node, which lets the quad's mismatch turn the 2 f_LO current of that node into
offset. It is a property of any drawn core with this much wiring on SA and SB, not an asymmetry,
and it stayed open as `layout:core_offset_sigma` in `signoff/pending`. The specification's
offset_sigma row (10 mV) kept a margin of three.

The core re-sized for margin after extraction (a 160 um pair, signal tracks 0.5 um wide, SA with
111.7 fF of wiring, 17.7 fF of it to SB) gives 2.39 mV of sigma and a mean of -0.54 mV over the same
40 seeds, against 2.15 mV and -0.39 mV on its schematic (`signoff sim signoff/gilbert_mixer.toml
core_offset --corner tt --samples 40 -j 7 --out build/final/core_offset40`, and with `--schematic`).
The ratio of 1.11 lies within the statistical error, so the row left `signoff/pending`. With no
mismatch that core reads -0.086 mV at tt, -0.089 mV at ss_cold and -0.070 mV at ff_hot, inside the
0.3 mV row, where the core above read -0.001 mV, and this rise has not been split by cause.
