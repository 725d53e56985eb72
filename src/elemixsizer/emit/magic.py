from ..cells import CORE

DEVICE_FOLDER = "build/devices"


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


def tcl_parameters(parameters):
    return " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                    for key, value in parameters.items())


UNIT_PROC = """proc unit {name device parameters} {
    # the generator draws at the box, which a fresh cell does not have yet
    load %(cell)s_$name -silent
    box values 0 0 0 0
    magic::gencell $device x$name {*}$parameters
    if {[cellname list children %(cell)s_$name] eq ""} {
        error "the generator drew nothing"
    }
    gds write %(folder)s/$name.gds
}
"""


def devices_tcl(sizes, note):
    rows = [f"    {name} sky130::sky130_fd_pr__{model} {{{tcl_parameters(parameters)}}}"
            for name, (model, parameters) in unit_devices(sizes).items()]
    lines = [f"# {note}",
             f"file mkdir {DEVICE_FOLDER}",
             "",
             UNIT_PROC % {"cell": CORE, "folder": DEVICE_FOLDER},
             "foreach {name device parameters} {",
             *rows,
             "} {",
             "    if {[catch {unit $name $device $parameters} problem]} {",
             '        puts stderr "devices: $name: $problem"',
             "        exit 1",
             "    }",
             "}",
             "quit -noprompt"]
    return "\n".join(lines) + "\n"
