from typing import Literal

from pydantic import Field, model_validator

from .cells import BLOCK, KIT
from .loading import FieldProblem, Strict, read_yaml, validate
from .units import SUPPLY_V, bounded


class Supply(Strict):
    vdd_v: SUPPLY_V


class Port(Strict):
    f_hz: bounded(1e8, 2e10, "Hz")
    source_ohm: bounded(1, 1e4, "ohm")


class Local(Port):
    power_dbm: bounded(-30, 20, "dBm")


class Output(Strict):
    f_hz: bounded(1e3, 1e8, "Hz")
    load_ohm: bounded(100, 1e7, "ohm")
    load_cap_f: bounded(1e-15, 1e-9, "F")


class Row(Strict):
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False

    @model_validator(mode="after")
    def bounded_somewhere(self):
        if self.min is None and self.max is None:
            raise FieldProblem("min", "a min, a max or both")
        if self.min is not None and self.max is not None and self.min > self.max:
            raise FieldProblem("max", f"at least min ({self.min:g})")
        return self


class Target(Strict):
    block: Literal[BLOCK]
    kit: Literal[KIT]
    supply: Supply
    rf: Port
    lo: Local
    if_: Output = Field(alias="if")
    lo_feedthrough_limit_dbv: bounded(-200, 0, "dBV")
    rows: dict[str, Row]

    @model_validator(mode="after")
    def intermediate_frequency(self):
        if abs(abs(self.rf.f_hz - self.lo.f_hz) - self.if_.f_hz) > 1e-6 * self.rf.f_hz:
            raise FieldProblem("if.f_hz", "the difference of rf.f_hz and lo.f_hz")
        return self

    def corner_params(self):
        """The conditions under the names that the specification gives its benches."""
        return {
            "f_rf": self.rf.f_hz, "f_lo": self.lo.f_hz, "f_if": self.if_.f_hz,
            "rsrc_ohm": self.rf.source_ohm, "lo_dbm": self.lo.power_dbm,
            "rload_ohm": self.if_.load_ohm, "cload_f": self.if_.load_cap_f,
            "lo_ft_limit_dbv": self.lo_feedthrough_limit_dbv,
        }


    def differences(self, limits):
        """The rows whose limit, unit or kind differs from the specification's [[spec]] rows, one line each."""
        specification = {}
        for index, row in enumerate(limits.get("spec", [])):
            if not isinstance(row, dict) or not isinstance(row.get("name"), str):
                raise ValueError(f"spec row {index + 1} has no name")
            specification[row["name"]] = Row(min=row.get("min"), max=row.get("max"), unit=row.get("unit", ""),
                                              stretch=row.get("stretch", False))
        if not specification:
            raise ValueError("the limits hold no [[spec]] row")
        lines = []
        for name in sorted(set(specification) | set(self.rows)):
            ours, theirs = self.rows.get(name), specification.get(name)
            if ours is None:
                lines.append(f"{name}: in the specification, not in the target")
            elif theirs is None:
                lines.append(f"{name}: in the target, not in the specification")
            elif ours != theirs:
                lines.append(f"{name}: target {ours.model_dump()} against specification {theirs.model_dump()}")
        return lines


def load_target(path):
    return validate(Target, read_yaml(path), path)
