import argparse
import sys
import tempfile
from pathlib import Path

from .errors import InputError, staged_outputs


def emit(arguments):
    from .emit import klayout, magic, xschem
    from .sizes import load_sizes

    sizes = load_sizes(arguments.sizes)
    plain = sizes.model_dump()
    out = Path(arguments.out)
    views = xschem.schematic_views(sizes, f"PYTHONPATH=src python -m elemixsizer emit {arguments.sizes}")
    with tempfile.TemporaryDirectory() as scratch:
        magic.write_devices_tcl(plain, Path(scratch) / "devices.tcl")
        klayout.write_place_py(plain, Path(scratch) / "place.py")
        for name in ("devices.tcl", "place.py"):
            views[name] = (Path(scratch) / name).read_text()
    with staged_outputs() as write:
        for name, text in views.items():
            write(out / name, text)


def target(arguments):
    from .target import load_target

    conditions = load_target(arguments.target)
    for name, value in conditions.corner_params().items():
        print(f"{name} = {value:g}")
    print(f"vdd = {conditions.supply.vdd_v:g}")
    print(f"current_budget_ma = {conditions.supply.current_budget_ma:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elemixsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    emit_parser = commands.add_parser("emit", help="write the schematic, symbol and layout scripts from sizes")
    emit_parser.add_argument("sizes")
    emit_parser.add_argument("--out", default="design/gilbert_mixer")
    emit_parser.set_defaults(run=emit)
    target_parser = commands.add_parser("target", help="read a target and print its conditions")
    target_parser.add_argument("target")
    target_parser.set_defaults(run=target)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except InputError as error:
        print(f"elemixsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
