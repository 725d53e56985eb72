from typing import Literal

from pydantic import field_validator, model_validator

from .loading import Strict, read_yaml, validate
from .units import bounded, counted

RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
CELLS = ("gilbert_core", "gilbert_mixer")


class Transistor(Strict):
    cell: Literal["gilbert_core", "gilbert_mixer"]
    model: Literal["nfet_01v8_lvt", "pfet_01v8_lvt"]
    group: str
    w: bounded(0.42, 100.0, "um", metres_hint=True)
    l: bounded(0.35, 20.0, "um", metres_hint=True)
    nf: counted(1, 64)
    units: counted(1, 64)
    d: str
    g: str
    s: str
    b: str

    @property
    def width(self):
        return round(self.w * self.nf * self.units, 6)

    @property
    def fingers(self):
        return self.nf * self.units


class Resistor(Strict):
    cell: Literal["gilbert_core", "gilbert_mixer"]
    model: Literal["res_xhigh_po", "res_high_po"]
    w: float
    l: bounded(0.5, 200.0, "um", metres_hint=True)
    units: counted(1, 64)
    p: str
    n: str

    @field_validator("w")
    @classmethod
    def width(cls, value):
        if value not in RESISTOR_WIDTHS:
            raise ValueError(f"one of the kit's poly widths in um {RESISTOR_WIDTHS}")
        return value


class Group(Strict):
    rail: Literal["GND", "VDD"]
    rows: list[list[str]]


class Bias(Strict):
    ibias_ua: float
    pair_ua: float
    bleed_ua: float
    quad_ua: float
    lo_stack_ua: float
    node_a_static_v: float
    node_a_lo_on_v: float
    load_drop_v: float

    @model_validator(mode="after")
    def currents_add_up(self):
        if abs(self.pair_ua - self.bleed_ua - self.quad_ua) > 1e-6 * self.pair_ua:
            raise ValueError("pair_ua equal to bleed_ua plus quad_ua")
        return self


class Sizes(Strict):
    block: Literal["gilbert_mixer"]
    kit: Literal["sky130A"]
    vdd_v: float
    bias: Bias
    transistors: dict[str, Transistor]
    resistors: dict[str, Resistor]
    placement: dict[str, Group]
    ports: dict[str, list[str]]

    @model_validator(mode="after")
    def consistent(self):
        for group, spec in self.placement.items():
            for row in spec.rows:
                for name in row:
                    device = self.transistors.get(name)
                    if device is None or device.group != group or device.cell != "gilbert_core":
                        raise ValueError(f"placement.{group} names {name}, which is no gilbert_core device of that group")
            placed = [name for row in spec.rows for name in row]
            for name, device in self.transistors.items():
                if device.group == group and placed.count(name) != device.units:
                    raise ValueError(f"placement.{group} places {name} {placed.count(name)} times, sizes give {device.units} units")
        if set(self.ports) != set(CELLS):
            raise ValueError(f"ports for exactly {CELLS}")
        return self

    def devices_of(self, cell):
        return {name: device for name, device in self.transistors.items() if device.cell == cell}

    def resistors_of(self, cell):
        return {name: device for name, device in self.resistors.items() if device.cell == cell}


def load_sizes(path):
    return validate(Sizes, read_yaml(path), path)
