# names of the kit, the block, its cells and the core's nets that the layout writer knows
KIT = "sky130A"
BLOCK = "gilbert_mixer"
CORE = "gilbert_core"
CELLS = (CORE, BLOCK)

# the core is drawn from transistors alone, so resistors are placed in the block only
RESISTOR_CELLS = (BLOCK,)

# differential nets, P side first
DIFFERENTIAL = (("SA", "SB"), ("IFP", "IFN"), ("LOP", "LON"), ("RFP", "RFN"))

# rails, and the ports that the benches drive or read on the block
GROUND = "GND"
SUPPLIES = ("VDD", "VDDL", "VDDR")
BLOCK_PORTS = ("VDD", "VDDL", "VDDR", "GND", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS")

# the reference resistor runs from its own supply port, so that a bench reads its current, into the diode on IBIAS
REFERENCE_SUPPLY = "VDDR"
REFERENCE = "IBIAS"
