from ..cells import BLOCK, CORE

XSCHEM_VERSION = "xschem version=3.4.5 file_version=1.2"

# pin offsets of the kit's symbols, from their .sym files
NFET_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PFET_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
RESISTOR_PINS = {"p": (0, -30), "n": (0, 30), "b": (-20, 0)}

PITCH = 160
PORT_DIRECTIONS = {"RFP": "ipin", "RFN": "ipin", "LOP": "ipin", "LON": "ipin", "IBIAS": "opin",
                   "VBP": "ipin", "IFP": "opin", "IFN": "opin"}


def version_line(note):
    # xschem reads only its own keys in the v line, so the generator note rides along there
    return f"v {{{XSCHEM_VERSION} {note}}}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def place(self, symbol, x, y, properties, pins, nets):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{properties}}}")
        for terminal, (dx, dy) in pins.items():
            self.label(x + dx, y + dy, nets[terminal])

    def ports(self, names, y):
        for index, name in enumerate(names):
            symbol = PORT_DIRECTIONS.get(name, "iopin") + ".sym"
            self.lines.append(f"C {{{symbol}}} {index * 80} {y} 0 0 {{name=p{index + 1} lab={name}}}")

    def text(self, note):
        header = version_line(note) + "G {}\nK {}\nV {}\nS {}\nE {}\n"
        return header + "\n".join(self.lines) + "\n"


def transistor_properties(name, device):
    return (f"name={name} L={device.l:g} W={device.total_width:g} nf={device.total_fingers} mult=1 "
            f"model={device.model} spiceprefix=X")


def place_transistors(sheet, devices, y):
    for column, (name, device) in enumerate(devices.items()):
        pins = NFET_PINS if device.model.startswith("nfet") else PFET_PINS
        symbol = f"sky130_fd_pr/{device.model}.sym"
        nets = {"d": device.d, "g": device.g, "s": device.s, "b": device.b}
        sheet.place(symbol, column * PITCH, y, transistor_properties(name, device), pins, nets)


def place_resistors(sheet, resistors, y):
    column = 0
    for name, device in resistors.items():
        # parallel strips are repeated instances, never a multiplier
        for strip in range(device.units):
            label = name if device.units == 1 else f"{name}_{strip + 1}"
            properties = (f"name={label} W={device.w:g} L={device.l:g} mult=1 "
                          f"model={device.model} spiceprefix=X")
            nets = {"p": device.p, "n": device.n, "b": "GND"}
            sheet.place(f"sky130_fd_pr/{device.model}.sym", column * PITCH, y, properties, RESISTOR_PINS, nets)
            column += 1


def symbol_text(ports, note):
    height = 20 * (len(ports) + 1)
    lines = [f"L 4 -80 -20 80 -20 {{}}", f"L 4 -80 {height} 80 {height} {{}}",
             f"L 4 -80 -20 -80 {height} {{}}", f"L 4 80 -20 80 {height} {{}}",
             f"T {{@symname}} -60 {height + 5} 0 0 0.3 0.3 {{}}", f"T {{@name}} -60 -40 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(ports):
        y = 20 * index
        direction = {"ipin": "in", "opin": "out"}.get(PORT_DIRECTIONS.get(port, ""), "inout")
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"L 4 -100 {y} -80 {y} {{}}")
        lines.append(f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
    header = version_line(note)
    body = ("G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
            f"template=\"name=x1\"\n}}\nV {{}}\nS {{}}\nE {{}}\n")
    return header + body + "\n".join(lines) + "\n"


def core_schematic(sizes, note):
    sheet = Sheet()
    sheet.ports(sizes.ports[CORE], -200)
    place_transistors(sheet, sizes.devices_of(CORE), 0)
    return sheet.text(note)


def block_schematic(sizes, note):
    sheet = Sheet()
    sheet.ports(sizes.ports[BLOCK], -200)
    sheet.lines.append(f"C {{{CORE}.sym}} 0 0 0 0 {{name=x1}}")
    for index, port in enumerate(sizes.ports[CORE]):
        sheet.label(-100, 20 * index, port)
    place_transistors(sheet, sizes.devices_of(BLOCK), 400)
    place_resistors(sheet, sizes.resistors_of(BLOCK), 600)
    return sheet.text(note)


def schematic_views(sizes, note):
    """The xschem views of both cells, by file name."""
    return {
        f"{CORE}.sch": core_schematic(sizes, note),
        f"{CORE}.sym": symbol_text(sizes.ports[CORE], note),
        f"{BLOCK}.sch": block_schematic(sizes, note),
        f"{BLOCK}.sym": symbol_text(sizes.ports[BLOCK], note),
    }
