from typing import Annotated

from pydantic import AfterValidator


def bounded(low, high, unit, metres_hint=False):
    """A float in a unit, held to a range so that a value given in another unit is caught."""

    def check(value):
        if not low <= value <= high:
            hint = " (looks like metres)" if metres_hint and 0 < value < 1e-3 else ""
            raise ValueError(f"a value in {unit} between {low:g} and {high:g}{hint}")
        return value

    return Annotated[float, AfterValidator(check)]


def counted(low, high):
    def check(value):
        if not low <= value <= high:
            raise ValueError(f"a count from {low} to {high}")
        return value

    return Annotated[int, AfterValidator(check)]
