"""Compares the figures and CPU time of two sets of runs of the assembly, or of signoff's own runs."""
import argparse
import json
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CompareError(Exception):
    pass


def kind(name):
    """How a figure is compared: dB apart, per cent apart, or millivolts apart."""
    if name.endswith(("_db", "_dbm")):
        return "dB"
    if name.endswith(("_ma", "_ua")):
        return "%"
    if name.endswith("_pct"):
        return "points"
    if name.endswith(("_v", "_mv")):
        return "mV"
    raise CompareError(f"no rule to compare the figure {name}")


def difference(name, reference, other, relative=False):
    unit = "%" if relative else kind(name)
    if unit == "%":
        if reference == 0:
            raise CompareError(f"{name} is 0 in the reference, so no relative difference")
        return 100 * (other - reference) / abs(reference), unit
    if unit == "mV":
        return (other - reference) * (1 if name.endswith("_mv") else 1e3), unit
    return other - reference, unit


def read_figures(path):
    if not path.is_file():
        raise CompareError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match is None:
            raise CompareError(f"{path}: '{line}' is no figure")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CompareError(f"{path}: '{match.group(2)}' is no number") from None
        figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise CompareError(f"{path}: no figure")
    return figures


def runs(folder):
    """Run folders by (bench, corner), from the assembly's layout or signoff's spec/ layout."""
    base = folder / "spec" if (folder / "spec").is_dir() else folder
    found = {(path.parent.parent.name, path.parent.name): path.parent for path in sorted(base.glob("*/*/post.log"))}
    if not found:
        raise CompareError(f"{folder}: no run with a post.log")
    return found


def cpu(folder):
    path = folder / "result.json"
    return json.loads(path.read_text())["cpu_s"] if path.is_file() else None


def compare(reference, other, tolerances, benches=None, relative=False):
    """Rows of (bench, corner, figure, reference, other, difference, unit, within) and the CPU pairs."""
    rows, times = [], []
    theirs = runs(other)
    for key, folder in runs(reference).items():
        if benches and key[0] not in benches:
            continue
        if key not in theirs:
            raise CompareError(f"{other}: no run of {key[0]} at {key[1]}")
        mine, them = read_figures(folder / "post.log"), read_figures(theirs[key] / "post.log")
        if sorted(mine) != sorted(them) or any(len(mine[name]) != len(them[name]) for name in mine):
            raise CompareError(f"{key[0]} at {key[1]}: the two runs print different figures")
        for name, values in mine.items():
            for value, their in zip(values, them[name]):
                delta, unit = difference(name, value, their, relative)
                rows.append((*key, name, value, their, delta, unit, abs(delta) <= tolerances[unit]))
        times.append((*key, cpu(folder), cpu(theirs[key])))
    return rows, times


def main(argv=None):
    parser = argparse.ArgumentParser(description="prints every figure of two sets of runs and their differences")
    parser.add_argument("reference", type=Path)
    parser.add_argument("other", type=Path)
    parser.add_argument("--db", type=float, default=0.05, help="largest difference of a dB figure")
    parser.add_argument("--pct", type=float, default=0.5, help="largest difference of a current, in per cent")
    parser.add_argument("--mv", type=float, default=0.1, help="largest difference of a voltage, in mV")
    parser.add_argument("--bench", action="append", help="only this bench (repeat for more)")
    parser.add_argument("--relative", action="store_true", help="every figure in per cent, against --pct")
    arguments = parser.parse_args(argv)

    # a change of a per-cent figure is judged by the current tolerance, in points
    tolerances = {"dB": arguments.db, "%": arguments.pct, "points": arguments.pct, "mV": arguments.mv}
    try:
        rows, times = compare(arguments.reference, arguments.other, tolerances, arguments.bench, arguments.relative)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    print("| Bench | Corner | Figure | Reference | Other | Difference | Within |")
    print("|---|---|---|---|---|---|---|")
    for bench, corner, name, value, their, delta, unit, within in rows:
        print(f"| {bench} | {corner} | {name} | {value:.6g} | {their:.6g} | {delta:+.3g} {unit} | "
              f"{'yes' if within else 'NO'} |")
    for unit in tolerances:
        worst = [row for row in rows if row[6] == unit]
        if worst:
            row = max(worst, key=lambda row: abs(row[5]))
            print(f"largest {unit}: {row[5]:+.3g} ({row[2]}, {row[0]} at {row[1]}), tolerance {tolerances[unit]:g}")
    for bench, corner, mine, them in times:
        if mine and them:
            print(f"cpu {bench} {corner}: {mine:.1f} s against {them:.1f} s, {100 * (1 - them / mine):+.0f} % saved")
    over = [row for row in rows if not row[7]]
    print(f"{len(rows) - len(over)} of {len(rows)} figures within the tolerances")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
