from dataclasses import dataclass
from typing import Annotated

from pydantic import AfterValidator


@dataclass(frozen=True)
class Bounds:
    low: float
    high: float
    unit: str


def bounded(low, high, unit, base_unit=None):
    """A float in a unit, held to a range so that a value given in another unit is caught."""

    def check(value):
        if not low <= value <= high:
            hint = f" (looks like {base_unit})" if base_unit and 0 < abs(value) < 1e-3 else ""
            raise ValueError(f"a value in {unit} between {low:g} and {high:g}{hint}")
        return value

    return Annotated[float, Bounds(low, high, unit), AfterValidator(check)]


def counted(low, high):
    def check(value):
        if not low <= value <= high:
            raise ValueError(f"a count from {low} to {high}")
        return value

    return Annotated[int, Bounds(low, high, "count"), AfterValidator(check)]


# shared by the target and the sizes
SUPPLY_V = bounded(0.8, 1.95, "V")
