from .header import generator_note

XSCHEM_VERSION = "xschem version=3.4.5 file_version=1.2"

# pin offsets of the kit's symbols, from their .sym files
NFET_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PFET_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
RESISTOR_PINS = {"p": (0, -30), "n": (0, 30), "b": (-20, 0)}

PITCH = 160
PORT_DIRECTIONS = {"RFP": "ipin", "RFN": "ipin", "LOP": "ipin", "LON": "ipin", "IBIAS": "ipin",
                   "VBP": "ipin", "IFP": "opin", "IFN": "opin"}


def version_line(command):
    # xschem reads only its own keys in the v line, so the generator note rides along there
    return f"v {{{XSCHEM_VERSION} {generator_note(command)}}}\n"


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

    def text(self, command):
        header = version_line(command) + "G {}\nK {}\nV {}\nS {}\nE {}\n"
        return header + "\n".join(self.lines) + "\n"


def transistor_properties(name, device):
    return (f"name={name} L={device.l:g} W={device.width:g} nf={device.fingers} mult=1 "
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


def symbol_text(cell, ports, command):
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
    header = version_line(command)
    body = ("G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
            f"template=\"name=x1\"\n}}\nV {{}}\nS {{}}\nE {{}}\n")
    return header + body + "\n".join(lines) + "\n"


def core_schematic(sizes, command):
    sheet = Sheet()
    sheet.ports(sizes.ports["gilbert_core"], -200)
    place_transistors(sheet, sizes.devices_of("gilbert_core"), 0)
    return sheet.text(command)


def mixer_schematic(sizes, command):
    sheet = Sheet()
    sheet.ports(sizes.ports["gilbert_mixer"], -200)
    core_ports = sizes.ports["gilbert_core"]
    sheet.lines.append("C {gilbert_core.sym} 0 0 0 0 {name=x1}")
    for index, port in enumerate(core_ports):
        sheet.label(-100, 20 * index, port)
    place_transistors(sheet, sizes.devices_of("gilbert_mixer"), 400)
    place_resistors(sheet, sizes.resistors_of("gilbert_mixer"), 600)
    return sheet.text(command)


def schematic_views(sizes, command):
    """The xschem views of both cells, by file name."""
    return {
        "gilbert_core.sch": core_schematic(sizes, command),
        "gilbert_core.sym": symbol_text("gilbert_core", sizes.ports["gilbert_core"], command),
        "gilbert_mixer.sch": mixer_schematic(sizes, command),
        "gilbert_mixer.sym": symbol_text("gilbert_mixer", sizes.ports["gilbert_mixer"], command),
    }
