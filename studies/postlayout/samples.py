"""Spread of a bench's figures over the mismatch samples of a signoff sim run, against the rows that judge them."""
import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from compare import CompareError, read_figures

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/gilbert_mixer.toml"
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class SamplesError(Exception):
    pass


def rows(config=CONFIG):
    """Limits of every row by its figure, from the configuration and the files it includes."""
    found = {}
    paths = [Path(config)]
    while paths:
        path = paths.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SamplesError(f"{path}: unreadable ({error})") from None
        if "include" in data:
            paths.append(ROOT / data["include"])
        for row in data.get("spec", []):
            if not {"name", "figure"} <= set(row):
                raise SamplesError(f"{path}: a [[spec]] row without its name or figure")
            found.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return found


def figures(path):
    """The figures of one post.log by name, a name printed more than once as NAME (K of N)."""
    try:
        printed = read_figures(path)
    except CompareError as error:
        raise SamplesError(str(error)) from None
    found = {}
    for name, values in printed.items():
        for place, value in enumerate(values, start=1):
            if not math.isfinite(value):
                raise SamplesError(f"{path}: {name} is {value}")
            found[name if len(values) == 1 else f"{name} ({place} of {len(values)})"] = value
    return found


def runs(folder, bench):
    """The nominal run and the samples, by sample number, of one corner."""
    base = folder / "spec" / bench
    if not base.is_dir():
        raise SamplesError(f"{base}: missing")
    samples, corners = {}, set()
    for run in sorted(base.iterdir()):
        match = SAMPLE.match(run.name)
        if match:
            corners.add(match.group(1))
            samples[int(match.group(2))] = figures(run / "post.log")
    if len(corners) != 1:
        raise SamplesError(f"{base}: samples of {len(corners)} corners, where one is expected")
    (corner,) = corners
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise SamplesError(f"{base}: samples {sorted(samples)} are not numbered 1 to {len(samples)}")
    nominal = figures(base / corner / "post.log")
    for number, found in samples.items():
        if set(found) != set(nominal):
            raise SamplesError(f"{base}/{corner}_sample_{number}: figures {sorted(found)} differ from the nominal run's")
    return corner, nominal, samples


def outside(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def table(folder, bench, limits):
    corner, nominal, samples = runs(folder, bench)
    lines = [f"{len(samples)} samples at {corner}, {bench}", "",
             "| Figure | Row | Nominal | Least (sample) | Greatest (sample) | Sigma | Samples outside the row |",
             "|---|---|---|---|---|---|---|"]
    for name, value in nominal.items():
        values = {number: found[name] for number, found in samples.items()}
        least = min(values, key=lambda number: (values[number], number))
        greatest = max(values, key=lambda number: (values[number], -number))
        sigma = statistics.stdev(values.values()) if len(values) > 1 else 0.0
        for row, low, high in limits.get(f"{bench}.{name.split(' (')[0]}", [("", None, None)]):
            bad = [number for number in sorted(values) if outside(values[number], low, high)]
            verdict = (", ".join(str(number) for number in bad) or "none") if row else ""
            lines.append(f"| {name} | {row} | {value:.6g} | {values[least]:.6g} ({least}) | "
                         f"{values[greatest]:.6g} ({greatest}) | {sigma:.4g} | {verdict} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="prints the spread of a bench's figures over mismatch samples")
    parser.add_argument("folder", type=Path, help="the output folder of signoff sim --samples")
    parser.add_argument("bench")
    parser.add_argument("--config", type=Path, default=CONFIG)
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.folder, arguments.bench, rows(arguments.config)))
    except SamplesError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
