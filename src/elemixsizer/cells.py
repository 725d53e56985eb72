# names of the kit, the block and its cells
KIT = "sky130A"
BLOCK = "gilbert_mixer"
CORE = "gilbert_core"
CELLS = (CORE, BLOCK)
