"""Coupling capacitance between nets and wiring resistance in an extracted netlist."""
import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
         "mil": 25.4e-6}


class NetlistError(Exception):
    def __init__(self, where, message):
        super().__init__(f"{where}: {message}")


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", text.lower())
    if match is None:
        raise NetlistError(where, f"'{text}' is not a number")
    value = float(match.group(1)) * UNITS.get(match.group(2) or "", 1)
    if not math.isfinite(value):
        raise NetlistError(where, f"'{text}' is not finite")
    return value


def net_of(node):
    # Magic names the pieces of a net NET__...
    return node.split("__")[0]


class Netlist:
    def __init__(self, cell, ports, devices, resistors, capacitors):
        self.cell, self.ports = cell, ports
        self.devices, self.resistors, self.capacitors = devices, resistors, capacitors


TRANSISTOR_TERMINALS = "dgsb"
RESISTOR_TERMINALS = ("p", "n", "body")
RESISTOR_MODELS = "sky130_fd_pr__res_"


def terminals_of(device):
    return TRANSISTOR_TERMINALS if "g" in device else RESISTOR_TERMINALS


def transistors(netlist):
    return [device for device in netlist.devices if "g" in device]


def parse(text, where="netlist"):
    """Reads one flat subcircuit of transistors, resistors and capacitors."""
    cell, ports, ended = None, [], False
    devices, resistors, capacitors = [], [], []
    for number_, line in enumerate(text.splitlines(), 1):
        place = f"{where}:{number_}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if cell is not None or len(fields) < 3:
                raise NetlistError(place, "a second or empty .subckt")
            cell, ports = fields[1], fields[2:]
        elif head == ".ends":
            if len(fields) > 1 and fields[1] != cell:
                raise NetlistError(place, f".ends {fields[1]} does not match .subckt {cell}")
            ended = True
        elif cell is None or ended:
            raise NetlistError(place, "an element outside the subcircuit")
        elif head[0] == "x":
            # the kit's poly resistors have two ends and a body, its transistors four terminals
            keys = RESISTOR_TERMINALS if len(fields) > 4 and fields[4].startswith(RESISTOR_MODELS) else TRANSISTOR_TERMINALS
            if len(fields) < len(keys) + 2:
                raise NetlistError(place, f"a device without a model: {line.strip()[:60]}")
            model = len(keys) + 1
            if not all(re.fullmatch(r"\w+=\S+", field) for field in fields[model + 1:]):
                raise NetlistError(place, f"a device parameter that is not NAME=VALUE: {line.strip()[:60]}")
            parameters = dict(field.split("=", 1) for field in fields[model + 1:])
            devices.append({"name": fields[0], **dict(zip(keys, fields[1:model])), "model": fields[model], **parameters})
        elif head[0] in "rc" and len(fields) == 4:
            value = number(fields[3], place)
            if value < 0 or (head[0] == "r" and value == 0):
                raise NetlistError(place, f"{fields[0]} has the value {fields[3]}")
            (resistors if head[0] == "r" else capacitors).append((fields[1], fields[2], value))
        else:
            raise NetlistError(place, f"an unread line: {line.strip()[:60]}")
    if cell is None or not ended:
        raise NetlistError(where, "no whole .subckt")
    if not any("g" in device for device in devices):
        raise NetlistError(where, "no transistor")
    return Netlist(cell, ports, devices, resistors, capacitors)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(str(path), "missing")
    return parse(path.read_text(), str(path))


def nets(netlist):
    """Every net that a port, a device terminal or a resistor or capacitor touches."""
    found = set(netlist.ports)
    for device in netlist.devices:
        found.update(net_of(device[key]) for key in terminals_of(device))
    for first, second, _ in netlist.resistors + netlist.capacitors:
        found.update((net_of(first), net_of(second)))
    return found


def couplings(netlist):
    """Capacitance in fF between each pair of different nets, keyed by the sorted pair."""
    total = defaultdict(float)
    for first, second, farads in netlist.capacitors:
        nets = tuple(sorted((net_of(first), net_of(second))))
        if nets[0] != nets[1]:
            total[nets] += farads * 1e15
    return dict(total)


def terminals(netlist, net, gates):
    """Nodes where the devices gated by one of gates touch net with their drain or source."""
    nodes = set()
    for device in transistors(netlist):
        if net_of(device["g"]) in gates:
            nodes.update(device[key] for key in "ds" if net_of(device[key]) == net)
    return nodes


def conductances(netlist, merged=None):
    """Siemens between the nodes of the resistor network, both ways, with the nodes in merged joined into one."""
    merged = merged or {}
    conductance = defaultdict(lambda: defaultdict(float))
    for first, second, ohms in netlist.resistors:
        first, second = merged.get(first, first), merged.get(second, second)
        if first != second:
            conductance[first][second] += 1 / ohms
            conductance[second][first] += 1 / ohms
    return conductance


def eliminate(conductance, kept):
    """Removes every node not in kept by star-mesh reduction, fewest neighbours first, which is exact for
    nodes that carry only resistors."""
    inner = {node for node in conductance if node not in kept}
    while inner:
        node = min(inner, key=lambda name: (len(conductance[name]), name))
        inner.remove(node)
        neighbours = conductance.pop(node)
        total = sum(neighbours.values())
        for neighbour in neighbours:
            del conductance[neighbour][node]
        for first, g_first in neighbours.items():
            for second, g_second in neighbours.items():
                if first < second:
                    added = g_first * g_second / total
                    conductance[first][second] += added
                    conductance[second][first] += added
    return conductance


def effective_resistance(netlist, port, ends):
    """Ohms from the port's node to the nodes in ends, all of them joined, through the net's resistors."""
    if not ends:
        raise NetlistError(port, "no device terminal to reach")
    end = "__ends__"
    own = Netlist(netlist.cell, netlist.ports, [], [resistor for resistor in netlist.resistors
                                                   if net_of(resistor[0]) == net_of(port)], [])
    conductance = conductances(own, {node: end for node in ends})
    if port in ends:
        return 0.0
    if port not in conductance or end not in conductance:
        raise NetlistError(port, "the port and the device terminals are not joined by resistors")
    conductance = eliminate(conductance, {port, end})
    joined = conductance[port].get(end, 0.0)
    if joined <= 0:
        raise NetlistError(port, "the port and the device terminals are not joined by resistors")
    return 1 / joined


def spanning_edges(conductance):
    """The edges of a spanning forest of largest conductance, so that no net falls apart when others go."""
    parent = {node: node for node in conductance}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    edges = sorted(((g, first, second) for first, row in conductance.items() for second, g in row.items()
                    if first < second), reverse=True)
    kept = set()
    for _, first, second in edges:
        a, b = root(first), root(second)
        if a != b:
            parent[a] = b
            kept.add((first, second))
    return kept


def reduced(netlist, fraction):
    """The resistor network cut down to the nodes that a device, a capacitor or a port touches, and then
    thinned: an edge goes when its conductance is under fraction of the smaller of its two nodes' totals,
    unless the net needs it to stay joined. With fraction 0 the network is exact."""
    if not 0 <= fraction < 1:
        raise NetlistError("--fraction", f"{fraction} is not in [0, 1)")
    kept = set(netlist.ports)
    for device in netlist.devices:
        kept.update(device[key] for key in terminals_of(device))
    for first, second, _ in netlist.capacitors:
        kept.update((first, second))
    conductance = eliminate(conductances(netlist), kept)

    totals = {node: sum(row.values()) for node, row in conductance.items()}
    needed = spanning_edges(conductance)
    resistors = []
    for first, row in sorted(conductance.items()):
        for second, g in sorted(row.items()):
            if first < second and g > 0 and ((first, second) in needed
                                             or g >= fraction * min(totals[first], totals[second])):
                resistors.append((first, second, 1 / g))
    return Netlist(netlist.cell, netlist.ports, netlist.devices, resistors, netlist.capacitors)


def no_capacitance_between(pairs):
    return "no capacitance between " + ", nor between ".join(f"{first} and {second}" for first, second in pairs)


def evened(netlist, groups):
    """Capacitors of each group of net pairs scaled so that every pair holds the group's mean."""
    totals = couplings(netlist)
    scale = {}
    for group in groups:
        pairs = [tuple(sorted(pair)) for pair in group]
        missing = [pair for pair in pairs if pair not in totals]
        if missing:
            raise NetlistError("--even", no_capacitance_between(missing))
        mean = sum(totals[pair] for pair in pairs) / len(pairs)
        scale.update({pair: mean / totals[pair] for pair in pairs})
    capacitors = []
    for first, second, farads in netlist.capacitors:
        pair = tuple(sorted((net_of(first), net_of(second))))
        capacitors.append((first, second, farads * scale.get(pair, 1.0)))
    return Netlist(netlist.cell, netlist.ports, netlist.devices, netlist.resistors, capacitors)


def without_resistance(netlist, nets=None):
    """The resistors of the given nets (default every net) shorted, with each such net joined into its port's node."""
    def node(name):
        return net_of(name) if nets is None or net_of(name) in nets else name
    devices = [{**device, **{key: node(device[key]) for key in terminals_of(device)}} for device in netlist.devices]
    capacitors = [(node(first), node(second), farads) for first, second, farads in netlist.capacitors
                  if node(first) != node(second)]
    resistors = [(first, second, ohms) for first, second, ohms in netlist.resistors if node(first) != node(second)]
    return Netlist(netlist.cell, netlist.ports, devices, resistors, capacitors)


def tied(netlist, gates, keys="dsb", net=None):
    """The terminals keys of the devices on gates moved onto their net's port node (only those on net, if given)."""
    devices = []
    for device in netlist.devices:
        device = dict(device)
        if net_of(device.get("g", "")) in gates:
            for key in keys:
                if net is None or net_of(device[key]) == net:
                    device[key] = net_of(device[key])
        devices.append(device)
    return Netlist(netlist.cell, netlist.ports, devices, netlist.resistors, netlist.capacitors)


def without_capacitance(netlist, nets=None):
    """The capacitors that touch one of the given nets (default every capacitor) removed."""
    kept = [(first, second, farads) for first, second, farads in netlist.capacitors
            if nets is not None and not {net_of(first), net_of(second)} & nets]
    return Netlist(netlist.cell, netlist.ports, netlist.devices, netlist.resistors, kept)


def without_couplings(netlist, pairs):
    """The capacitors between each of the given pairs of nets removed; a pair with none fails."""
    wanted = {tuple(sorted(pair)) for pair in pairs}
    missing = sorted(wanted - set(couplings(netlist)))
    if missing:
        raise NetlistError("--no-coupling", no_capacitance_between(missing))
    kept = [(first, second, farads) for first, second, farads in netlist.capacitors
            if tuple(sorted((net_of(first), net_of(second)))) not in wanted]
    return Netlist(netlist.cell, netlist.ports, netlist.devices, netlist.resistors, kept)


def spice(netlist, note):
    lines = [f"* {note}", f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        keys = terminals_of(device)
        nodes = " ".join(device[key] for key in keys)
        extra = " ".join(f"{key}={value}" for key, value in device.items() if key not in ("name", "model", *keys))
        lines.append(f"{device['name']} {nodes} {device['model']} {extra}".rstrip())
    lines += [f"R{index} {first} {second} {ohms:.6g}" for index, (first, second, ohms) in enumerate(netlist.resistors)]
    lines += [f"C{index} {first} {second} {farads:.6g}" for index, (first, second, farads) in enumerate(netlist.capacitors)]
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


def pair_argument(text):
    nets = text.split(":")
    if len(nets) != 2 or not all(nets):
        raise argparse.ArgumentTypeError(f"'{text}' is not NET:NET")
    return tuple(nets)


def tie_argument(text):
    gates, _, net = text.partition(":")
    if not gates or not net:
        raise argparse.ArgumentTypeError(f"'{text}' is not GATE[,GATE]:NET")
    return tuple(gates.split(",")), net


def path_argument(text):
    port, _, gates = text.partition(":")
    if not port or not gates:
        raise argparse.ArgumentTypeError(f"'{text}' is not PORT:GATE[,GATE]")
    return port, tuple(gates.split(","))


def gated(netlist):
    return {net_of(device["g"]) for device in transistors(netlist)}


def check_nets(netlist, names, where):
    known = nets(netlist)
    for name in names:
        if name not in known:
            raise NetlistError(where, f"no such net {name}")


def check_gates(netlist, gates, where):
    known = gated(netlist)
    for gate in gates:
        if gate not in known:
            raise NetlistError(where, f"no device has the gate {gate}")


def check_edit(netlist, arguments):
    """Every net and gate that the edit names, checked on the input before any step."""
    check_nets(netlist, arguments.no_resistance or [], "--no-resistance")
    check_nets(netlist, arguments.no_capacitance or [], "--no-capacitance")
    for gates, net in arguments.tie:
        where = f"--tie {','.join(gates)}:{net}"
        check_gates(netlist, gates, where)
        check_nets(netlist, [net], where)
        if not any(net_of(device["g"]) in gates and net_of(device[key]) == net
                   for device in transistors(netlist) for key in "dsb"):
            raise NetlistError(where, f"no device on {','.join(gates)} has a terminal on {net}")
    for gates in arguments.tie_bulk:
        check_gates(netlist, gates, f"--tie-bulk {','.join(gates)}")


def edited(netlist, arguments):
    check_edit(netlist, arguments)
    if arguments.even:
        netlist = evened(netlist, arguments.even)
    if arguments.no_resistance is not None:
        netlist = without_resistance(netlist, set(arguments.no_resistance) or None)
    if arguments.no_capacitance is not None:
        netlist = without_capacitance(netlist, set(arguments.no_capacitance) or None)
    if arguments.no_coupling:
        netlist = without_couplings(netlist, arguments.no_coupling)
    for gates, net in arguments.tie:
        netlist = tied(netlist, gates, net=net)
    for gates in arguments.tie_bulk:
        netlist = tied(netlist, gates, "b")
    steps = [flag for flag, chosen in (("even", arguments.even), ("no resistance", arguments.no_resistance is not None),
                                       ("no capacitance", arguments.no_capacitance is not None),
                                       ("no coupling", arguments.no_coupling), ("tied", arguments.tie),
                                       ("bulk tied", arguments.tie_bulk)) if chosen]
    note = f"{Path(arguments.netlist).name} edited for an experiment ({', '.join(steps) or 'unchanged'})"
    return spice(netlist, note)


def run(netlist, arguments):
    """The figures to print or the netlist to write, made whole before any of it goes out."""
    lines = []
    if arguments.command == "couplings":
        totals = couplings(netlist)
        for pair in arguments.pairs:
            check_nets(netlist, pair, ":".join(pair))
            lines.append(f"{pair[0]} {pair[1]} {totals.get(tuple(sorted(pair)), 0.0):.3f} fF")
    elif arguments.command == "resistance":
        for port, gates in arguments.paths:
            where = f"{port}:{','.join(gates)}"
            check_nets(netlist, [port], where)
            check_gates(netlist, gates, where)
            ends = terminals(netlist, port, gates)
            joined = effective_resistance(netlist, port, ends)
            each = sum(effective_resistance(netlist, port, {end}) for end in ends) / len(ends)
            lines.append(f"{port} {','.join(gates)} {each:.3f} ohm mean of {len(ends)}, {joined:.3f} ohm joined")
    elif arguments.command == "reduce":
        smaller = reduced(netlist, arguments.fraction)
        note = (f"generated by python3 -m elemixsizer.parasitics reduce --fraction {arguments.fraction:g} "
                f"from {Path(arguments.netlist).name}: {len(netlist.resistors)} resistors became {len(smaller.resistors)}")
        return spice(smaller, note)
    else:
        return edited(netlist, arguments)
    return "".join(line + "\n" for line in lines)


def write(path, text):
    """Writes the whole text or nothing: a file already at path stays as it was when the write fails."""
    path = Path(path)
    part = path.with_name(path.name + ".part")
    try:
        part.write_text(text)
        os.replace(part, path)
    except OSError as error:
        part.unlink(missing_ok=True)
        raise NetlistError(str(path), f"not written ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m elemixsizer.parasitics",
                                     description="couplings and wiring resistance of an extracted netlist")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("couplings", help="fF between pairs of nets")
    show.add_argument("netlist")
    show.add_argument("pairs", nargs="+", type=pair_argument, metavar="NET:NET")
    resistance = commands.add_parser("resistance", help="ohms from a port to the terminals of the devices on some gates, "
                                                        "the mean over the terminals one at a time and all joined")
    resistance.add_argument("netlist")
    resistance.add_argument("paths", nargs="+", type=path_argument, metavar="PORT:GATE[,GATE]")
    edit = commands.add_parser("edit", help="a copy for an experiment")
    edit.add_argument("netlist")
    edit.add_argument("output")
    edit.add_argument("--even", nargs="+", action="append", type=pair_argument, default=[], metavar="NET:NET",
                      help="one group of pairs brought to their mean (repeat for more groups)")
    edit.add_argument("--no-resistance", nargs="*", metavar="NET", help="short the resistors of these nets (of all without one)")
    edit.add_argument("--no-capacitance", nargs="*", metavar="NET", help="remove the capacitors on these nets (all without one)")
    edit.add_argument("--no-coupling", nargs="+", type=pair_argument, metavar="NET:NET",
                      help="remove the capacitors between these pairs of nets")
    edit.add_argument("--tie", action="append", type=tie_argument, default=[], metavar="GATE[,GATE]:NET",
                      help="every terminal on NET of the devices on these gates joined to the port NET")
    edit.add_argument("--tie-bulk", action="append", type=lambda text: tuple(text.split(",")), default=[],
                      metavar="GATE[,GATE]", help="the bulk terminals of the devices on these gates joined to their port")
    reduce = commands.add_parser("reduce", help="the resistor network cut to the nodes that matter and thinned")
    reduce.add_argument("netlist")
    reduce.add_argument("output")
    reduce.add_argument("--fraction", type=float, required=True,
                        help="an edge under this share of its nodes' conductance goes (0 keeps the network exact)")
    arguments = parser.parse_args(argv)

    # exit 2 on a bad input, as argparse does
    try:
        netlist = read(arguments.netlist)
        try:
            text = run(netlist, arguments)
        except NetlistError as error:
            raise NetlistError(arguments.netlist, str(error)) from None
        if arguments.command in ("reduce", "edit"):
            write(arguments.output, text)
        else:
            print(text, end="")
    except NetlistError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
