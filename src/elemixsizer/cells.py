# names of the kit, the block, its cells and the core's nets that the layout writer knows
KIT = "sky130A"
BLOCK = "gilbert_mixer"
CORE = "gilbert_core"
CELLS = (CORE, BLOCK)

# differential nets, P side first
DIFFERENTIAL = (("SA", "SB"), ("IFP", "IFN"), ("LOP", "LON"), ("RFP", "RFN"))
