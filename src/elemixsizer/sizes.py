import re
from typing import Literal

from pydantic import field_validator, model_validator

from .cells import (BLOCK, BLOCK_PORTS, CELLS, CORE, DIFFERENTIAL, GROUND, KIT, REFERENCE, REFERENCE_SUPPLY,
                    RESISTOR_CELLS, SUPPLIES)
from .loading import FieldProblem, Strict, read_yaml, validate
from .units import SUPPLY_V, bounded, counted

RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
TERMINALS = ("d", "g", "s", "b")
DEVICE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
CURRENT_UA = bounded(0.1, 1e4, "uA", "amperes")
NODE_V = bounded(0.0, 1.95, "V")
# the pair current a side that the reference mirror may give, against bias.pair_ua
PAIR_BUDGET = 0.05

# The source and drain tracks of a core row run in met2 over the diffusion that all its units
# share, at least 0.3 um apart and 0.4 um wide, the rail's twice as wide.
TRACK_SPACE_UM, TRACK_WIDTH_UM = 0.3, 0.4

# A taller core unit leaves diffusion more than 15 um from its guard ring (LU.2, LU.3).
CORE_WIDTH_MAX_UM = 24.0


class Transistor(Strict):
    cell: Literal[CORE, BLOCK]
    model: Literal["nfet_01v8_lvt", "pfet_01v8_lvt"]
    group: str
    w: bounded(0.42, 100.0, "um", "metres")
    l: bounded(0.35, 20.0, "um", "metres")
    nf: counted(1, 64)
    units: counted(1, 64)
    d: str
    g: str
    s: str
    b: str
    # why the body sits off its rail (VDD or VDDL for a PMOS, GND for an NMOS), without which it is refused
    body_reason: str | None = None

    @field_validator("body_reason")
    @classmethod
    def reason_in_words(cls, value):
        if value is not None and not value.strip():
            raise ValueError("a reason in words, not an empty string")
        return value

    @model_validator(mode="after")
    def body_on_its_rail(self):
        rails = SUPPLIES if self.model.startswith("pfet") else (GROUND,)
        kind = "PMOS" if self.model.startswith("pfet") else "NMOS"
        if self.body_reason is None and self.b not in rails:
            raise FieldProblem("b", f"{' or '.join(rails)} as the body of the {kind}, or a body_reason "
                                    f"that says why not, not {self.b}")
        if self.body_reason is not None and self.b in rails:
            raise FieldProblem("body_reason", f"no reason, since the body sits on its rail {self.b}")
        return self

    @property
    def total_width(self):
        return round(self.w * self.nf * self.units, 6)

    @property
    def total_fingers(self):
        return self.nf * self.units

    def nets(self):
        return {terminal: getattr(self, terminal) for terminal in TERMINALS}


class Resistor(Strict):
    cell: Literal[CORE, BLOCK]
    model: Literal["res_xhigh_po", "res_high_po"]
    w: float
    l: bounded(0.5, 200.0, "um", "metres")
    units: counted(1, 64)
    p: str
    n: str

    @field_validator("cell")
    @classmethod
    def drawn(cls, value):
        if value not in RESISTOR_CELLS:
            raise ValueError(f"a cell that draws resistors ({', '.join(RESISTOR_CELLS)})")
        return value

    @field_validator("w")
    @classmethod
    def kit_width(cls, value):
        if value not in RESISTOR_WIDTHS:
            raise ValueError(f"one of the kit's poly widths in um {RESISTOR_WIDTHS}")
        return value

    def nets(self):
        return {"p": self.p, "n": self.n}


class Group(Strict):
    rail: Literal["GND", "VDD"]
    rows: list[list[str]]

    @field_validator("rows")
    @classmethod
    def one_or_two_rows(cls, rows):
        # two rows share one gate channel, a lone row faces outwards, and nothing else is drawn
        if not 1 <= len(rows) <= 2 or not all(rows):
            raise ValueError("one or two rows, each naming at least one device")
        if len(rows) == 2 and len(rows[0]) != len(rows[1]):
            raise ValueError("two rows of equal length")
        return rows


class Bias(Strict):
    # the resistor from the reference supply into the diode on IBIAS, which sets ibias_ua
    reference: str
    ibias_ua: CURRENT_UA
    pair_ua: CURRENT_UA
    bleed_ua: CURRENT_UA
    quad_ua: CURRENT_UA
    lo_stack_ua: CURRENT_UA
    node_a_static_v: NODE_V
    node_a_lo_on_v: NODE_V
    load_drop_v: NODE_V

    @model_validator(mode="after")
    def currents_add_up(self):
        if abs(self.pair_ua - self.bleed_ua - self.quad_ua) > 1e-6 * self.pair_ua:
            raise FieldProblem("pair_ua", "pair_ua equal to bleed_ua plus quad_ua")
        return self


class CoreBench(Strict):
    rf_bias_v: NODE_V
    lo_bias_v: NODE_V
    vbp_v: NODE_V
    load_ohm: bounded(10.0, 1e6, "ohm")


class Guess(Strict):
    node_a_v: NODE_V
    if_v: NODE_V


class Benches(Strict):
    expected_iip3_dbm: bounded(-40.0, 20.0, "dBm")
    coupling_pf: bounded(0.1, 1000.0, "pF", "farads")
    slowest_tau_ns: bounded(0.01, 1000.0, "ns", "seconds")
    settle_taus: counted(1, 100)
    guess: Guess
    core: CoreBench


class Sizes(Strict):
    block: Literal[BLOCK]
    kit: Literal[KIT]
    vdd_v: SUPPLY_V
    bias: Bias
    benches: Benches
    transistors: dict[str, Transistor]
    resistors: dict[str, Resistor]
    placement: dict[str, Group]
    ports: dict[str, list[str]]

    @field_validator("transistors", "resistors")
    @classmethod
    def named_as_words(cls, devices):
        for name in devices:
            if not DEVICE_NAME.fullmatch(name):
                raise FieldProblem(name, "a name of letters, digits and underscores that begins with a letter")
        return devices

    @model_validator(mode="after")
    def consistent(self):
        # node voltages of the benches
        for group in ("guess", "core"):
            for field, value in getattr(self.benches, group):
                if field.endswith("_v") and value > self.vdd_v:
                    raise FieldProblem(f"benches.{group}.{field}",
                                       f"between 0 and the supply {self.vdd_v:g} V, not {value:g}")

        for name in self.resistors:
            if name in self.transistors:
                raise FieldProblem(f"resistors.{name}", "a name of its own, not that of a transistor too")

        core = self.devices_of(CORE)
        for name, device in core.items():
            if device.group not in self.placement:
                raise FieldProblem(f"transistors.{name}.group",
                                   f"a placement group, since every {CORE} device is placed (got {device.group!r})")
        for group, plan in self.placement.items():
            check_group(group, plan, self.members_of(group))
        rails = [plan.rail for plan in self.placement.values()]
        if sum(below != above for below, above in zip(rails, rails[1:])) > 1:
            raise FieldProblem("placement", f"the groups of each rail stacked together, not {rails}")

        # each source and drain net runs on its group's rail or on a trunk of a differential pair, which both sides need
        paired = {net for pair in DIFFERENTIAL for net in pair}
        for name, device in core.items():
            rail = self.placement[device.group].rail
            for terminal in ("d", "s"):
                net = getattr(device, terminal)
                if net not in paired and net != rail:
                    raise FieldProblem(f"transistors.{name}.{terminal}",
                                       f"the rail {rail} or a differential net, not {net}")

        if set(self.ports) != set(CELLS):
            raise FieldProblem("ports", f"ports for exactly {CELLS}")
        for cell, nets in self.ports.items():
            if len(set(nets)) != len(nets):
                raise FieldProblem(f"ports.{cell}", "each port named once")
        core_nets = {net for device in core.values() for net in device.nets().values()}
        if set(self.ports[CORE]) != core_nets:
            raise FieldProblem(f"ports.{CORE}", f"exactly the nets of its devices {sorted(core_nets)}")
        for positive, negative in DIFFERENTIAL:
            if (positive in core_nets) != (negative in core_nets):
                raise FieldProblem(f"ports.{CORE}", f"{positive} and {negative} together")

        # the block sees the core through its instance pins
        block_terminals = [(f"ports.{CORE}", net) for net in self.ports[CORE]]
        block_terminals += terminals_of("transistors", self.devices_of(BLOCK))
        block_terminals += terminals_of("resistors", self.resistors_of(BLOCK))
        block_nets = {net for _, net in block_terminals}
        stray = [net for net in self.ports[BLOCK] if net not in block_nets]
        if stray:
            raise FieldProblem(f"ports.{BLOCK}", f"nets of the block, not {stray}")
        missing = [net for net in BLOCK_PORTS if net not in self.ports[BLOCK]]
        if missing:
            raise FieldProblem(f"ports.{BLOCK}", f"the ports {', '.join(BLOCK_PORTS)}, missing {', '.join(missing)}")

        check_connections(CORE, terminals_of("transistors", core), self.ports[CORE])
        check_connections(BLOCK, block_terminals, self.ports[BLOCK])
        check_reference(self)
        return self

    def devices_of(self, cell):
        return {name: device for name, device in self.transistors.items() if device.cell == cell}

    def members_of(self, group):
        """The core devices of a placement group, the first of which lends its size to the row-end dummies."""
        return {name: device for name, device in self.devices_of(CORE).items() if device.group == group}

    def resistors_of(self, cell):
        return {name: device for name, device in self.resistors.items() if device.cell == cell}


def terminals_of(kind, devices):
    """The key and net of every terminal of the devices."""
    found = []
    for name, device in devices.items():
        found += [(f"{kind}.{name}.{terminal}", net) for terminal, net in device.nets().items()]
    return found


def check_connections(cell, terminals, ports):
    touches = {}
    for key, net in terminals:
        touches.setdefault(net, []).append(key)
    for net, keys in touches.items():
        if len(keys) == 1 and net not in ports:
            raise FieldProblem(keys[0], f"a net that another terminal or a port of {cell} touches too, "
                                        f"not {net}, which nothing else touches")


def check_reference(sizes):
    """The reference resistor feeds the diode on IBIAS from its supply, and the pair mirrors the diode to its budget."""
    name = sizes.bias.reference
    resistor = sizes.resistors.get(name)
    loads = {device.model for device in sizes.resistors.values() if {device.p, device.n} & {"IFP", "IFN"}}
    if resistor is None or resistor.cell != BLOCK:
        raise FieldProblem("bias.reference", f"a resistor of {BLOCK}, not {name}")
    if {resistor.p, resistor.n} != {REFERENCE_SUPPLY, REFERENCE}:
        raise FieldProblem(f"resistors.{name}", f"the ends {REFERENCE_SUPPLY} and {REFERENCE}, "
                                                f"not {resistor.p} and {resistor.n}")
    if loads and resistor.model not in loads:
        raise FieldProblem(f"resistors.{name}.model", f"the loads' kind {', '.join(sorted(loads))}, "
                                                      f"so that the sheet's spread cancels, not {resistor.model}")

    diodes = [device for device in sizes.transistors.values() if device.d == device.g == REFERENCE]
    pair = [device for device in sizes.devices_of(CORE).values() if device.group == "pair"]
    if len(diodes) != 1 or not pair:
        raise FieldProblem("transistors", f"one diode on {REFERENCE} and a pair to mirror it")
    ratio = (pair[0].total_width / pair[0].l) / (diodes[0].total_width / diodes[0].l)
    mirrored = ratio * sizes.bias.ibias_ua
    if abs(mirrored - sizes.bias.pair_ua) > PAIR_BUDGET * sizes.bias.pair_ua:
        raise FieldProblem("bias.pair_ua", f"the mirror's {ratio:g} x {sizes.bias.ibias_ua:g} uA = {mirrored:g} uA "
                                           f"within {PAIR_BUDGET:.0%} of pair_ua, not {sizes.bias.pair_ua:g} uA")


def check_group(group, plan, members):
    key = f"placement.{group}"
    placed = [name for row in plan.rows for name in row]
    for name in placed:
        if name not in members:
            raise FieldProblem(key, f"{CORE} devices of group {group}, not {name}")
    for name, device in members.items():
        if placed.count(name) != device.units:
            raise FieldProblem(key, f"{name} placed {device.units} times as its units give, not {placed.count(name)}")
        if device.w > CORE_WIDTH_MAX_UM:
            raise FieldProblem(f"transistors.{name}.w", f"at most {CORE_WIDTH_MAX_UM:g} um in a {CORE} unit, "
                                                        f"which its guard ring must reach, not {device.w:g}")
        if device.b != plan.rail:
            raise FieldProblem(key, f"the rail {plan.rail} as the body of every device, not {device.b} of {name}")
    models = {device.model for device in members.values()}
    if len(models) != 1:
        raise FieldProblem(key, f"devices of one model, not {sorted(models)}")
    gates = {device.g for device in members.values()}
    if len(gates) > 2:
        raise FieldProblem(key, f"at most two gate nets, whose tracks fit one gate block, not {sorted(gates)}")

    dummy = next(iter(members.values()))
    for index, row in enumerate(plan.rows):
        nets = {members[name].s for name in row} | {members[name].d for name in row}
        shares = sum(2 if net == plan.rail else 1 for net in nets)
        need = round(len(nets) * TRACK_SPACE_UM + shares * TRACK_WIDTH_UM, 6)
        narrowest = min([members[name].w for name in row] + [dummy.w])
        if narrowest < need:
            raise FieldProblem(key, f"units of w {need:g} um or more in row {index + 1}, which carries "
                                    f"{len(nets)} tracks over them, not {narrowest:g}")

    # facing units meet in the gate channel between two rows
    if len(plan.rows) == 2:
        for lower, upper in zip(*plan.rows):
            below, above = members[lower], members[upper]
            if (below.g, below.nf, below.l) != (above.g, above.nf, above.l):
                raise FieldProblem(key, f"{lower} and {upper} face each other across the gate channel, "
                                        "so one gate net, nf and l")


def load_sizes(path):
    return validate(Sizes, read_yaml(path), path)
