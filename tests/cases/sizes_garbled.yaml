# sizes cut off inside a flow mapping
block: gilbert_mixer
kit: sky130A
vdd_v: 1.5

# operating point of the hand calculation, per side of the pair
bias:
  ibias_ua: 140
  pair_ua: 1400
  bleed_ua: 1120
  quad_ua: 280
  lo_stack_ua: 35
  node_a_static_v: 0.35
  node_a_lo_on_v: 0.45
  load_drop_v: 0.45

# one entry a transistor; width of the device is w * nf * units, in um
# units are the separately drawn pieces that the placement interleaves
transistors:
  M1:  {cell: gilbert_core, model: nfet_01v8_lvt, group: pair,  w: 8.0, l: 0.35, nf: 10, units: 2, d: SA,  g: RFP, s: GND, b: GND}
  M2:  {cell: gilbert_core, model: nfet_01v8_lvt, group: pair,  w: 8.0, l: 0.35, nf: 10, units: 2, d: SB,  g: RFN, s: GND, b: GND}
  M3:  {cell: gilbert_core, model: nfet_01v8_lvt, group: quad,  w: 6.0, l: 0.35, nf: 4,  units: 2, d: IFP, g: LOP, s: SA,  b: GND}
  M4:  {cell: gilbert_core, model: nfet_01v8_lvt, group: quad,  w: 6.0, l: 0.35, nf: 4,  units: 2, d: IFN, g: LON, s: SA,  b: GND}
  M5:  {cell: gilbert_core, model: nfet_01v8_lvt, group: quad,  w: 6.0, l: 0.35, nf: 4,  units: 2, d: IFP, g: LON, s: SB,  b: GND}
  M6:  {cell: gilbert_core, model: nfet_01v8_lvt, group: quad,  w: 6.0, l: 0.35, nf: 4,  units: 2, d: IFN, g: LOP, s: SB,  b: GND
