import argparse
import math
import os
import sys
from pathlib import Path

from . import conv, dc
from .tones import tone_plan
from .waveform import MeasureError


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError("command line", message)


def condition(environment, name):
    text = environment.get(name)
    if text is None:
        raise MeasureError(name, "not set (signoff sets it from the corner's parameters)")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(name, f"'{text}' is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(name, f"{text} is not a positive number")
    return value


def measure_conv(folder, environment):
    f_lo, f_rf = condition(environment, "SIGNOFF_F_LO"), condition(environment, "SIGNOFF_F_RF")
    rsrc_ohm = condition(environment, "SIGNOFF_RSRC_OHM")
    try:
        plan = tone_plan(f_lo, f_rf)
    except ValueError as error:
        raise MeasureError("SIGNOFF_F_RF", str(error)) from None
    return conv.figures(folder, plan, rsrc_ohm)


def measure_dc(folder, environment):
    return dc.figures(folder, condition(environment, "SIGNOFF_F_LO"))


BENCHES = {"conv": measure_conv, "dc": measure_dc}


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = Parser(prog="python3 -m elemixsizer.measure",
                    description="prints the figures of a bench's run folder as 'name = number'")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="the run folder (default $SIGNOFF_DIR)")

    # Every problem becomes one line on stderr and no figure, because signoff reads each stdout line as a figure.
    # A bad input exits 2 and a fault of our own 1, and signoff fails the run on either.
    try:
        arguments = parser.parse_args(argv)
        folder = arguments.dir or environment.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR", "not set and no --dir given")
        if not Path(folder).is_dir():
            raise MeasureError(folder, "no such folder")
        figures = BENCHES[arguments.bench](Path(folder), environment)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"measure: {type(error).__name__} ({error})", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
