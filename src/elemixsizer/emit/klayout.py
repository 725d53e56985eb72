import pprint

from ..cells import CORE, DIFFERENTIAL
from .magic import DEVICE_FOLDER, dummy_name

# the IF loads sit above the core, so the IF trunks run up to the top edge
EXITS = {"IFP": "top", "IFN": "top"}


def row_orders(sizes):
    return {group: [list(row) for row in plan.rows] for group, plan in sizes.placement.items()}


def facing(sizes):
    """Which way the gate contacts of each row face: two rows share a channel, a lone row faces outwards."""
    groups = list(sizes.placement)
    sides = {}
    for index, group in enumerate(groups):
        if len(sizes.placement[group].rows) == 2:
            sides[group] = ["up", "down"]
        else:
            sides[group] = ["down" if index < (len(groups) - 1) / 2 else "up"]
    return sides


def dummy_terminals(sizes):
    return {group: dict.fromkeys("dgsb", plan.rail) for group, plan in sizes.placement.items()}


def nested_order(nets):
    """Differential pairs nested around the single nets."""
    pairs = [pair for pair in DIFFERENTIAL if pair[0] in nets and pair[1] in nets]
    paired = {net for pair in pairs for net in pair}
    singles = sorted(net for net in nets if net not in paired)
    return [pair[0] for pair in pairs] + singles + [pair[1] for pair in reversed(pairs)]


def shielded_order(rail, drains, sources, row_index):
    """Nets of a row's tracks from the gate side outwards.

    The gate tracks carry the RF and the LO, so the track next to them is the rail or, in a row
    without one, the drains, whose IF nets are held by the load capacitance. Both rows of a group
    put the same N net beside the gates, so that the two gate nets couple into it alike, and the
    sources, furthest out, swap between the rows.
    """
    def pair_order(nets, flipped):
        ordered = [net for pair in DIFFERENTIAL for net in (pair[1], pair[0]) if net in nets]
        return ordered[::-1] if flipped else ordered

    near = [rail] if rail in drains | sources else []
    drains, sources = drains - {rail}, sources - {rail}
    return near + pair_order(drains, False) + pair_order(sources - drains, row_index % 2 == 0)


def track_orders(sizes):
    """Nets of the source and drain tracks over each row, bottom to top."""
    transistors = sizes.devices_of(CORE)
    sides = facing(sizes)
    tracks = {}
    for group, plan in sizes.placement.items():
        tracks[group] = []
        for row_index, row in enumerate(plan.rows):
            sources = {transistors[name].s for name in row}
            drains = {transistors[name].d for name in row}
            outwards = shielded_order(plan.rail, drains, sources, row_index)
            tracks[group].append(outwards[::-1] if sides[group][row_index] == "up" else outwards)
    return tracks


def gate_orders(sizes):
    transistors = sizes.devices_of(CORE)
    return {group: nested_order({transistors[name].g for row in plan.rows for name in row})
            for group, plan in sizes.placement.items()}


def trunk_nets(sizes):
    """Differential nets of the source and drain tracks, which run vertically in met3 and carry their labels."""
    nets = {net for rows in track_orders(sizes).values() for row in rows for net in row}
    return [pair for pair in DIFFERENTIAL if pair[0] in nets or pair[1] in nets]


def layout_data(sizes):
    transistors = sizes.devices_of(CORE)
    devices = {name: {key: getattr(device, key) for key in ("group", "model", "d", "g", "s", "b")}
               for name, device in transistors.items()}
    wells = {group: "n" if any(transistors[name].model.startswith("pfet") for row in plan.rows for name in row)
             else "p" for group, plan in sizes.placement.items()}
    return {
        "CELL": CORE,
        "ROWS": row_orders(sizes),
        "FACING": facing(sizes),
        "RAILS": {group: plan.rail for group, plan in sizes.placement.items()},
        "WELLS": wells,
        "DUMMY_UNITS": {group: dummy_name(group) for group in sizes.placement},
        "DUMMIES": dummy_terminals(sizes),
        "DEVICES": devices,
        "TRACKS": track_orders(sizes),
        "GATE_TRACKS": gate_orders(sizes),
        "TRUNKS": trunk_nets(sizes),
        "N_SIDE": [pair[1] for pair in DIFFERENTIAL],
        "EXITS": EXITS,
        "PORTS": list(sizes.ports[CORE]),
    }


def literal(name, value):
    return f"{name} = {pprint.pformat(value, width=110, sort_dicts=False)}\n"


# place.py is run from the project's root with PYTHONPATH naming its src (make layout)
CALL = f"""

if __name__ == "__main__":
    data = {{name: value for name, value in globals().items() if name.isupper()}}
    core.main(data, Path("{DEVICE_FOLDER}"), Path("build/gds/{CORE}.gds"))
"""


def place_py(sizes, note):
    head = [f"# {note}", "from pathlib import Path", "", "from elemixsizer.layout import core", "", ""]
    data = "".join(literal(name, value) for name, value in layout_data(sizes).items())
    return "\n".join(head) + data + CALL
