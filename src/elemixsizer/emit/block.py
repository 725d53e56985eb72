import pprint

from ..cells import BLOCK, CORE, GROUND
from ..sizes import Transistor
from .magic import DEVICE_FOLDER, LOAD_DUMMY, load_resistors

SUPPLY = "VDD"

# Bands are filled up to this width, so that tap strips at both ends reach every diffusion (LU.2, LU.3).
BAND_WIDTH_UM = 26.0
UNIT_GAP_UM, STRIP_GAP_UM = 0.7, 1.0


def drawn_size(device):
    """Width and height in um that the kit's generator draws, near enough to fill the bands."""
    if isinstance(device, Transistor):
        return device.nf * device.l + (device.nf + 1) * 0.29 + 0.25, device.w + 0.6
    return device.w + 0.58, device.l + 4.4


def packed(names, sizes_of, gap):
    """Bands of devices, the tallest first into the first band that has room, each band in the order given."""
    bands = []
    for name in sorted(names, key=lambda name: -sizes_of[name][1]):
        width = sizes_of[name][0]
        for band in bands:
            if band["width"] + gap + width <= BAND_WIDTH_UM:
                band["names"].append(name)
                band["width"] += gap + width
                break
        else:
            bands.append({"names": [name], "width": width, "height": sizes_of[name][1]})
    for band in bands:
        band["names"].sort(key=names.index)
    return sorted(bands, key=lambda band: band["height"])


def replicas(sizes):
    """{block transistor: core group} for the devices that copy a group's bias.

    A replica has the group's model and length, and its gate is on the group's gate net or one
    block resistor away from it (the RF and LO gates are fed through RB and RO).
    """
    beyond = {}
    for resistor in sizes.resistors_of(BLOCK).values():
        beyond.setdefault(resistor.p, set()).add(resistor.n)
        beyond.setdefault(resistor.n, set()).add(resistor.p)
    found = {}
    for group in sizes.placement:
        members = list(sizes.members_of(group).values())
        gates = {device.g for device in members}
        gates |= {net for gate in set(gates) for net in beyond.get(gate, ())}
        for name, device in sizes.devices_of(BLOCK).items():
            if (device.model, device.l) == (members[0].model, members[0].l) and device.g in gates:
                found.setdefault(name, group)
    return found


def band_order(sizes):
    """The bias bands from the bottom: small resistors, then NMOS and PMOS bands, each kind from its lowest band up.

    Replicas, and the strips that feed the core's gates and node A, go to the end of their band next to the core.
    """
    transistors = sizes.devices_of(BLOCK)
    strips = sizes.resistors_of(BLOCK)
    signals = set(sizes.ports[CORE]) - {GROUND, SUPPLY}
    near_core = set(replicas(sizes)) | {name for name, resistor in strips.items() if {resistor.p, resistor.n} & signals}
    loads = load_resistors(sizes)
    kinds = [("r", {name: resistor for name, resistor in strips.items()
                    if name not in loads and name != sizes.bias.reference}, STRIP_GAP_UM)]
    for kind in ("n", "p"):
        kinds.append((kind, {name: device for name, device in transistors.items()
                             if device.model.startswith(f"{kind}fet")}, UNIT_GAP_UM))
    bands = []
    for kind, members, gap in kinds:
        names = [name for name, device in members.items() for _ in range(device.units)]
        sizes_of = {name: drawn_size(device) for name, device in members.items()}
        for band in packed(names, sizes_of, gap):
            ordered = sorted(band["names"], key=lambda name: name in near_core)
            bands.append({"kind": kind, "devices": ordered})
    return bands


def load_order(sizes):
    """The load strips interdigitated in common centroid (A B B A for two units each), with a dummy at each end."""
    loads = load_resistors(sizes)
    if len(loads) != 2:
        raise ValueError(f"two load resistors, not {sorted(loads)}")
    first, second = loads
    units = loads[first].units
    if loads[second].units != units:
        raise ValueError(f"load resistors of equal units, not {units} of {first} and {loads[second].units} of {second}")
    order = []
    for index in range(units):
        order += [first, second] if index % 2 == 0 else [second, first]
    return [LOAD_DUMMY, *order, LOAD_DUMMY]


def block_data(sizes):
    # the loads' supply is the end that no core port shares
    loads = load_resistors(sizes)
    supplies = {net for resistor in loads.values() for net in (resistor.p, resistor.n)} - set(sizes.ports[CORE])
    if len(supplies) != 1:
        raise ValueError(f"the loads hang from one supply, not {sorted(supplies)}")
    return {
        "CELL": BLOCK,
        "CORE": CORE,
        "CORE_GDS": f"build/gds/{CORE}.gds",
        "DEVICE_FOLDER": DEVICE_FOLDER,
        "OUTPUT": f"build/gds/{BLOCK}.gds",
        "GROUND": GROUND,
        "SUPPLY": SUPPLY,
        "DEVICES": {name: {key: getattr(device, key) for key in ("model", "d", "g", "s", "b")}
                    for name, device in sizes.devices_of(BLOCK).items()},
        "RESISTORS": {name: {key: getattr(resistor, key) for key in ("model", "w", "l", "units", "p", "n")}
                      for name, resistor in sizes.resistors_of(BLOCK).items()},
        "REFERENCE": sizes.bias.reference,
        "BANDS": band_order(sizes),
        "REPLICAS": replicas(sizes),
        "LOADS": {"order": load_order(sizes), "dummy": LOAD_DUMMY, "supply": supplies.pop()},
        "CORE_PORTS": list(sizes.ports[CORE]),
        "PORTS": list(sizes.ports[BLOCK]),
    }


def literal(name, value):
    return f"{name} = {pprint.pformat(value, width=110, sort_dicts=False)}\n"


def place_block_py(sizes, note):
    head = [f"# {note}", "from elemixsizer.layout import block", "", ""]
    data = "".join(literal(name, value) for name, value in block_data(sizes).items())
    tail = ["", "", 'if __name__ == "__main__":',
            "    block.main({name: value for name, value in list(globals().items()) if name.isupper()})", ""]
    return "\n".join(head) + data + "\n".join(tail)
