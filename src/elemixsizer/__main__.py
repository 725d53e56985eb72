import argparse
import sys
from pathlib import Path

from .errors import InputError, staged_outputs


def emit(arguments):
    from .emit import benches, block, klayout, magic, xschem
    from .emit.header import generator_note
    from .sizes import load_sizes

    sizes = load_sizes(arguments.sizes)
    note = generator_note(arguments.sizes)
    views = xschem.schematic_views(sizes, note)
    views["devices.tcl"] = magic.devices_tcl(sizes, note)
    views["place.py"] = klayout.place_py(sizes, note)
    try:
        views["place_block.py"] = block.place_block_py(sizes, note)
    except ValueError as error:
        raise InputError(arguments.sizes, "resistors", str(error)) from None
    views.update(benches.bench_views(sizes, note))
    with staged_outputs() as write:
        for name, text in views.items():
            write(Path(arguments.out) / name, text)


def target(arguments):
    from .target import load_target

    conditions = load_target(arguments.target)
    for name, value in conditions.corner_params().items():
        print(f"{name} = {value:g}")
    print(f"vdd = {conditions.supply.vdd_v:g}")
    for name, row in conditions.rows.items():
        bounds = " ".join(f"{side} {getattr(row, side):g}" for side in ("min", "max") if getattr(row, side) is not None)
        print(f"{name}: {bounds} {row.unit}{' (stretch)' if row.stretch else ''}".rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elemixsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    emit_parser = commands.add_parser("emit", help="write the schematics, symbols, testbenches and layout scripts from sizes")
    emit_parser.add_argument("sizes")
    emit_parser.add_argument("--out", default="build/views", help="folder of the views (default build/views)")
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
