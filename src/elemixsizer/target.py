from typing import Literal

from pydantic import BaseModel, ConfigDict, Field, field_validator, model_validator

from .loading import read_yaml, validate


def within(value, low, high, unit):
    if not low <= value <= high:
        raise ValueError(f"a value in {unit} between {low:g} and {high:g}")
    return value


class Strict(BaseModel):
    model_config = ConfigDict(extra="forbid")


class Supply(Strict):
    vdd_v: float
    current_budget_ma: float

    @field_validator("vdd_v")
    @classmethod
    def volts(cls, value):
        return within(value, 0.8, 1.95, "V")

    @field_validator("current_budget_ma")
    @classmethod
    def milliamps(cls, value):
        return within(value, 0.01, 100, "mA")


class Port(Strict):
    f_hz: float
    source_ohm: float

    @field_validator("f_hz")
    @classmethod
    def hertz(cls, value):
        return within(value, 1e8, 2e10, "Hz")

    @field_validator("source_ohm")
    @classmethod
    def ohms(cls, value):
        return within(value, 1, 1e4, "ohm")


class Local(Port):
    power_dbm: float

    @field_validator("power_dbm")
    @classmethod
    def dbm(cls, value):
        return within(value, -30, 20, "dBm")


class Output(Strict):
    f_hz: float
    load_ohm: float
    load_cap_f: float

    @field_validator("f_hz")
    @classmethod
    def hertz(cls, value):
        return within(value, 1e3, 1e8, "Hz")

    @field_validator("load_ohm")
    @classmethod
    def ohms(cls, value):
        return within(value, 100, 1e7, "ohm")

    @field_validator("load_cap_f")
    @classmethod
    def farads(cls, value):
        return within(value, 1e-15, 1e-9, "F")


class Target(Strict):
    block: Literal["gilbert_mixer"]
    kit: Literal["sky130A"]
    supply: Supply
    rf: Port
    lo: Local
    if_: Output = Field(alias="if")
    lo_feedthrough_limit_dbv: float

    @model_validator(mode="after")
    def intermediate_frequency(self):
        if abs(abs(self.rf.f_hz - self.lo.f_hz) - self.if_.f_hz) > 1e-6 * self.rf.f_hz:
            raise ValueError("if.f_hz equal to the difference of rf.f_hz and lo.f_hz")
        return self

    def corner_params(self):
        """The conditions under the names that the specification gives its benches."""
        return {
            "f_rf": self.rf.f_hz, "f_lo": self.lo.f_hz, "f_if": self.if_.f_hz,
            "rsrc_ohm": self.rf.source_ohm, "lo_dbm": self.lo.power_dbm,
            "rload_ohm": self.if_.load_ohm, "cload_f": self.if_.load_cap_f,
            "lo_ft_limit_dbv": self.lo_feedthrough_limit_dbv,
        }


def load_target(path):
    return validate(Target, read_yaml(path), path)
