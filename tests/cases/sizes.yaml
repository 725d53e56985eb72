# Valid sizes that the input cases edit one key at a time (the first cut of the Gilbert mixer)
block: gilbert_mixer
kit: sky130A
vdd_v: 1.5

# operating point of the hand calculation, per side of the pair
bias:
  reference: RREF
  ibias_ua: 140
  pair_ua: 1400
  bleed_ua: 1120
  quad_ua: 280
  lo_stack_ua: 35
  node_a_static_v: 0.35
  node_a_lo_on_v: 0.45
  load_drop_v: 0.45

# what the conv and dc benches need from the design
benches:
  expected_iip3_dbm: -8.0
  coupling_pf: 10
  slowest_tau_ns: 20
  settle_taus: 5
  guess: {node_a_v: 0.4, if_v: 1.1}
  core: {rf_bias_v: 0.67, lo_bias_v: 1.0, vbp_v: 0.73, load_ohm: 1600}

# one entry a transistor; width of the device is w * nf * units, in um
# units are the separately drawn pieces that the placement interleaves
transistors:
  M1:  {cell: gilbert_core, model: nfet_01v8_lvt, group: pair,  w: 8.0, l: 0.35, nf: 10, units: 2, d: SA,  g: RFP, s: GND, b: GND}
  M2:  {cell: gilbert_core, model: nfet_01v8_lvt, group: pair,  w: 8.0, l: 0.35, nf: 10, units: 2, d: SB,  g: RFN, s: GND, b: GND}
  M3:  {cell: gilbert_core, model: nfet_01v8_lvt, group: quad,  w: 6.0, l: 0.35, nf: 4,  units: 2, d: IFP, g: LOP, s: SA,  b: GND}
  M4:  {cell: gilbert_core, model: nfet_01v8_lvt, group: quad,  w: 6.0, l: 0.35, nf: 4,  units: 2, d: IFN, g: LON, s: SA,  b: GND}
  M5:  {cell: gilbert_core, model: nfet_01v8_lvt, group: quad,  w: 6.0, l: 0.35, nf: 4,  units: 2, d: IFP, g: LON, s: SB,  b: GND}
  M6:  {cell: gilbert_core, model: nfet_01v8_lvt, group: quad,  w: 6.0, l: 0.35, nf: 4,  units: 2, d: IFN, g: LOP, s: SB,  b: GND}
  M7:  {cell: gilbert_core, model: pfet_01v8_lvt, group: bleed, w: 9.0, l: 0.5,  nf: 8,  units: 2, d: SA,  g: VBP, s: VDD, b: VDD}
  M8:  {cell: gilbert_core, model: pfet_01v8_lvt, group: bleed, w: 9.0, l: 0.5,  nf: 8,  units: 2, d: SB,  g: VBP, s: VDD, b: VDD}
  MB1: {cell: gilbert_mixer, model: nfet_01v8_lvt, group: bias, w: 8.0, l: 0.35, nf: 2,  units: 1, d: IBIAS, g: IBIAS, s: GND, b: GND}
  MB2: {cell: gilbert_mixer, model: nfet_01v8_lvt, group: bias, w: 8.0, l: 0.35, nf: 1,  units: 1, d: VBP, g: IBIAS, s: GND, b: GND}
  MB3: {cell: gilbert_mixer, model: pfet_01v8_lvt, group: bias, w: 9.0, l: 0.5,  nf: 1,  units: 1, d: VBP, g: VBP, s: VDD, b: VDD}
  MB4: {cell: gilbert_mixer, model: pfet_01v8_lvt, group: bias, w: 4.5, l: 0.5,  nf: 1,  units: 1, d: VLO, g: VBP, s: VDD, b: VDD}
  MB5: {cell: gilbert_mixer, model: nfet_01v8_lvt, group: bias, w: 6.0, l: 0.35, nf: 2,  units: 1, d: VLO, g: VLO, s: VX,  b: GND}

# poly resistors, w and l of one strip in um; strips of one resistor are in parallel
resistors:
  RL1:  {cell: gilbert_mixer, model: res_high_po,  w: 2.85, l: 27.0, units: 2, p: VDDL, n: IFP}
  RL2:  {cell: gilbert_mixer, model: res_high_po,  w: 2.85, l: 27.0, units: 2, p: VDDL, n: IFN}
  RREF: {cell: gilbert_mixer, model: res_high_po,  w: 2.85, l: 40.0, units: 1, p: VDDR, n: IBIAS}
  RB1:  {cell: gilbert_mixer, model: res_xhigh_po, w: 0.69, l: 6.9,  units: 1, p: IBIAS, n: RFP}
  RB2:  {cell: gilbert_mixer, model: res_xhigh_po, w: 0.69, l: 6.9,  units: 1, p: IBIAS, n: RFN}
  RO1:  {cell: gilbert_mixer, model: res_xhigh_po, w: 0.69, l: 1.73, units: 1, p: VLO, n: LOP}
  RO2:  {cell: gilbert_mixer, model: res_xhigh_po, w: 0.69, l: 1.73, units: 1, p: VLO, n: LON}
  RX:   {cell: gilbert_mixer, model: res_xhigh_po, w: 0.69, l: 3.45, units: 1, p: VX,  n: GND}

# placement of the matched groups in gilbert_core, rows from bottom to top
placement:
  pair:  {rail: GND, rows: [[M1, M2, M2, M1]]}
  quad:  {rail: GND, rows: [[M3, M4, M5, M6], [M6, M5, M4, M3]]}
  bleed: {rail: VDD, rows: [[M7, M8, M8, M7]]}

ports:
  gilbert_core: [VDD, GND, RFP, RFN, LOP, LON, IFP, IFN, VBP, SA, SB]
  gilbert_mixer: [VDD, VDDL, VDDR, GND, RFP, RFN, LOP, LON, IFP, IFN, IBIAS, SA, SB]
