from ..cells import BLOCK, CORE

DEVICE_FOLDER = "build/devices"

# the dummy strip at each end of the load array, and the IF nets that the loads hang on
LOAD_DUMMY = "dummy_load"
IF_NETS = ("IFP", "IFN")


def dummy_name(group):
    return f"dummy_{group}"


def unit_devices(sizes):
    """{unit name: (kit model, generator parameters)} for every unit and group dummy of the core."""
    transistors = sizes.devices_of(CORE)
    units = {name: (device.model, unit_parameters(device, device.nf)) for name, device in transistors.items()}

    # one finger of the group's own device at each row end
    for group in sizes.placement:
        first = next(iter(sizes.members_of(group).values()))
        units[dummy_name(group)] = (first.model, unit_parameters(first, 1))
    return units


def unit_parameters(device, fingers):
    # Gate contacts go on one side only, so that the rows can turn them towards a shared channel.
    return {"w": device.w, "l": device.l, "nf": fingers, "m": 1, "guard": 0,
            "topc": 1, "botc": 0, "viasrc": 100, "viadrn": 100, "viagate": 100, "full_metal": 1}


def strip_generator(resistor):
    # the kit has one generator for each poly width, named by the width (2.85 um is 2p85)
    return f"{resistor.model}_{resistor.w:.2f}".replace(".", "p")


def strip_parameters(resistor):
    return {"w": resistor.w, "l": resistor.l, "m": 1, "nx": 1, "guard": 0}


def load_resistors(sizes):
    """The resistors that load the IF nets, which are drawn as one interdigitated array."""
    return {name: resistor for name, resistor in sizes.resistors_of(BLOCK).items()
            if {resistor.p, resistor.n} & set(IF_NETS)}


def block_devices(sizes):
    """{cell name: (generator, parameters)} of every transistor and resistor strip of the block around the core."""
    devices = {name: (device.model, unit_parameters(device, device.nf))
               for name, device in sizes.devices_of(BLOCK).items()}
    for name, resistor in sizes.resistors_of(BLOCK).items():
        devices[name] = (strip_generator(resistor), strip_parameters(resistor))
    loads = load_resistors(sizes)
    if loads:
        first = next(iter(loads.values()))
        devices[LOAD_DUMMY] = (strip_generator(first), strip_parameters(first))
    return devices


def tcl_parameters(parameters):
    return " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                    for key, value in parameters.items())


def tcl_rows(devices):
    return [f"    {name} sky130::sky130_fd_pr__{generator} {{{tcl_parameters(parameters)}}}"
            for name, (generator, parameters) in devices.items()]


UNIT_PROC = """proc unit {cell name device parameters} {
    # the generator draws at the box, which a fresh cell does not have yet
    load ${cell}_$name -silent
    box values 0 0 0 0
    magic::gencell $device x$name {*}$parameters
    if {[cellname list children ${cell}_$name] eq ""} {
        error "the generator drew nothing"
    }
    gds write %(folder)s/$name.gds
}

proc draw_units {cell units} {
    foreach {name device parameters} $units {
        if {[catch {unit $cell $name $device $parameters} problem]} {
            puts stderr "devices: $name: $problem"
            exit 1
        }
    }
}
"""


def devices_tcl(sizes, note):
    lines = [f"# {note}",
             f"file mkdir {DEVICE_FOLDER}",
             "",
             UNIT_PROC % {"folder": DEVICE_FOLDER},
             f"draw_units {CORE} {{",
             *tcl_rows(unit_devices(sizes)),
             "}",
             "",
             "# the block's own devices around the core",
             f"draw_units {BLOCK} {{",
             *tcl_rows(block_devices(sizes)),
             "}",
             "quit -noprompt"]
    return "\n".join(lines) + "\n"
