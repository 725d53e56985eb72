# Layout of the Gilbert mixer

The block is two cells. `gilbert_core` holds the pair, the quad and the bleeders in their matched
rows (Drawing of the core, in the sizes document). `gilbert_mixer` places that core, the load
resistors and the bias circuit, wires them and carries the 13 ports. Both are drawn from
`design/gilbert_mixer/sizes.yaml` by generated scripts: Magic draws every device with the kit's
generators (`devices.tcl`), and KLayout places and wires them (`place.py` for the core,
`place_block.py` for the block, both calling the code in `src/elemixsizer/layout/`).

![Floorplan of gilbert_mixer](gilbert_mixer_floorplan.png)

The picture shows the wells, diffusion, poly and the metals up to met4. `make layout` renders it
into `build/gds/gilbert_mixer.png`, and `make update-floorplan` copies it here.

## Floorplan

The block is 89.4 um by 117.5 um, 10,503 um2 (`build/gds/gilbert_mixer.place.json` and the area
figure of `signoff run` in a clean clone of commit f252489).

| Area | Contents | Ring |
|---|---|---|
| right, middle | the core, 34.8 um by 49.3 um, with its pair at the bottom, the quad in the middle and the bleeders at the top | its own p-tap and n-well rings |
| right, top | the loads as res_high_po strips in the order dummy, RL1, RL2, RL2, RL1, dummy, on VDDL | p-tap ring on GND |
| left | the bias circuit in bands from the bottom up: the small resistors (RX, RZ, RB, RO, RS), the NMOS mirrors of IBIAS (MB1, MB2, MB4, MA9 and the amplifier's NMOS), MB7 with MC, and the PMOS in an n-well on VDD; RREF stands in a column at the far left | p-tap ring on GND |
| between | the spine column, where nets leave the bias channels on met3 and cross to the core | |

The loads sit above the core, because the core's IF trunks leave at its top edge, and their
common-centroid order puts both sides' centroids on the same line, so a gradient of the poly sheet
moves RL1 and RL2 alike. The dummy strips are tied to GND with the ring, and LVS drops them as shorted
devices.

The bias bands face the core, and the replicas sit at the core's end of their bands at the height of
the group that they copy: MB2 level with the pair, MB7 with the quad, MB3 and MA7 near the bleeders
(8 um to 9 um above their centre). They stand 40 um to 48 um from those groups horizontally, because
the spine column lies between, so they share the groups' vertical position but not their centroid.

## Wiring

Each device terminal drops a met2 stub into the channel below its band (sources, drains, taps and
the lower resistor heads) or above it (gates and the upper heads). Every net has a met3 track in that
channel. Nets that leave a channel rise on met3 spines, and met4 joins the tracks to the spines. The
core is reached by met2 links on RFP, RFN, LOP, LON, VBP and VDD, met3 tabs onto its GND plate and met4
bridges onto the SA and SB trunks. The IF trunks continue up onto two met3 bars under the load strips,
whose upper heads join the VDDL strap.

GND is the only substrate net. Every band ends in a tap strip, so every diffusion lies within the
latch-up reach of a tap.

The sources of the bias bands sit on wide GND and VDD straps that join the core's GND plate and VDD
strap, so the mirrors of IBIAS and the bleeder replicas see the ground and supply of the devices that
they copy. A replica's current follows its source's potential, and the quad current is the small
difference of two large currents, so a few millivolts there move it by a tenth (Extracted block, in
the sizes document).

## Checks

`signoff run signoff/gilbert_mixer.toml` runs DRC (the kit's KLayout deck and Magic's full rules),
LVS (netgen against `design/gilbert_mixer/gilbert_mixer.spice`, pins and sizes) and the extraction of
both cells. The spec benches simulate the block on the project's own extraction
(`build/own/gilbert_mixer.spice`), which `make extraction` reduces from signoff's: 11,626 resistors
become 1405, and the wiring adds 919 fF (the same run). The reduction's agreement with the full extraction of the block, and the block's figures
at the corners, are in the sizes document (Extracted block) and the CI budget (The drawn block).

## Known weaknesses

- The RF gate wires are about 50 um long and the LO and node A wires about 70 um, because RB, RO and RS
  sit in the bias band on the left.
- A 35 um by 39 um area under the core is empty. The small resistors could move there, which would
  shorten those wires and save about 15 % of the area.
- The replicas share their groups' height, not their centroid.
