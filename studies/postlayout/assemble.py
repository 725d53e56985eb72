"""Runs a bench of the sign-off on gilbert_mixer with an extracted gilbert_core in place of the schematic one."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from compare import CompareError, read_figures

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/gilbert_mixer.toml"
CELLS = ("gilbert_mixer", "gilbert_core")
PORTS = "VDD GND RFP RFN LOP LON IFP IFN VBP SA SB"
# ngspice can exit 0 after these, with its results void
VOID = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE | re.MULTILINE)

# conditions that measure reads from the environment, as signoff passes them
CONDITIONS = {"SIGNOFF_F_LO": "f_lo", "SIGNOFF_F_RF": "f_rf", "SIGNOFF_RSRC_OHM": "rsrc_ohm"}

# every deck edit must match exactly once
EDITS = {
    "steps": (re.compile(r"t_step=\{1/\((\d+)\*f_lo\)\}"), lambda value: f"t_step={{1/({value}*f_lo)}}"),
    "settle_ns": (re.compile(r"t_settle=(\S+)n "), lambda value: f"t_settle={value:g}n "),
}


def fail(message):
    sys.exit(f"assemble: {message}")


def schematic_runs(benches, corners, folder, jobs):
    """The decks that signoff writes for the schematic, with its own figures beside them."""
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "--corner", ",".join(corners),
               "--out", str(folder), "-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"'{' '.join(command)}' exited {result.returncode}")


def core_netlist(path):
    text = Path(path).read_text()
    header = re.search(r"^\.subckt gilbert_core (.+)$", text, re.MULTILINE)
    if header is None or header.group(1).split() != PORTS.split():
        fail(f"{path}: no .subckt gilbert_core with the ports {PORTS}")
    if not re.search(r"^\.ends", text[header.end():], re.MULTILINE):
        fail(f"{path}: gilbert_core has no .ends")
    return text


def subckt(name):
    return re.compile(rf"^\.subckt {name} .*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL)


def block_cells(path):
    """The two cells of a schematic netlist of the block, as xschem writes them."""
    text = Path(path).read_text()
    found = {}
    for name in CELLS:
        pieces = subckt(name).findall(text)
        if len(pieces) != 1:
            fail(f"{path}: no single .subckt {name}")
        found[name] = pieces[0]
    return found


def edited(deck, edits):
    for key, value in edits.items():
        pattern, replacement = EDITS[key]
        if len(pattern.findall(deck)) != 1:
            fail(f"the deck has no single {key} to edit")
        deck = pattern.sub(replacement(value), deck)
    return deck


def condition(deck, name):
    match = re.search(rf"^\.param {name}=(\S+)$", deck, re.MULTILINE)
    if match is None:
        fail(f"the deck sets no {name}")
    return match.group(1)


def cpu_seconds(usage):
    return usage.ru_utime + usage.ru_stime


def held(text, holds):
    """The block with each named net of its top cell held by an ideal source, for experiments outside the design."""
    (block,) = subckt("gilbert_mixer").findall(text)
    body = block
    nets = {word for line in block.splitlines() if line[:1] in "Xx" for word in line.split()[1:] if "=" not in word}
    for net, volts in holds.items():
        if net not in nets:
            fail(f"gilbert_mixer has no net {net} to hold")
        body = re.sub(r"^\.ends\b", f"Vhold_{net} {net} GND {volts:g}\n.ends", body, count=1, flags=re.MULTILINE)
    return text.replace(block, body)


def prepare(source, spiceinit, folder, core, deck, cells=None, holds=None):
    """A fresh run folder: signoff's .spiceinit, its cells (or another sizing's) with the core swapped, and the given deck."""
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "spice").mkdir(parents=True)
    shutil.copy(spiceinit, folder / "spice/.spiceinit")
    text = (source / "cells.spice").read_text()
    for name, piece in (cells or {}).items():
        if len(subckt(name).findall(text)) != 1:
            fail(f"{source / 'cells.spice'}: no single {name} to replace")
        text = subckt(name).sub(lambda _: piece, text)
    if core is not None:
        if len(subckt("gilbert_core").findall(text)) != 1:
            fail(f"{source / 'cells.spice'}: no single gilbert_core to replace")
        text = subckt("gilbert_core").sub(lambda _: core_netlist(core) + "\n", text)
    if holds:
        text = held(text, holds)
    (folder / "cells.spice").write_text(text)
    (folder / "run.sp").write_text(deck)


def simulate(folder):
    """Runs the folder's deck and returns its CPU and wall seconds, failing on an error in its log."""
    # signoff's .spiceinit sets one thread and the mismatch draw, so ngspice must read it
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((folder / "spice").resolve()),
                       PDK="sky130A", OMP_NUM_THREADS="1")
    start = time.perf_counter()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.perf_counter() - start
    if os.waitstatus_to_exitcode(status) != 0:
        fail(f"{folder}: ngspice exited {os.waitstatus_to_exitcode(status)} (see run.log)")
    void = VOID.search((folder / "run.log").read_text())
    if void:
        fail(f"{folder}: ngspice printed '{void.group(0).strip()}' (see run.log)")
    return cpu_seconds(usage), wall


def run(source, spiceinit, folder, core, edits, bench, cells=None, cells_path=None, holds=None):
    """Copies signoff's run folder, swaps the cells and edits the deck, then runs ngspice and measure."""
    deck = edited((source / "run.sp").read_text(), edits)
    prepare(source, spiceinit, folder, core, deck, cells, holds)
    cpu, wall = simulate(folder)
    result = {"bench": bench, "cells": str(cells_path or "signoff's"), "core": str(core or "schematic"), "edits": edits,
              "holds": holds or {}, "cpu_s": round(cpu, 2),
              "wall_s": round(wall, 2)}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")

    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), SIGNOFF_DIR=str(folder),
                       **{name: condition(deck, param) for name, param in CONDITIONS.items()})
    post = subprocess.run([sys.executable, "-m", "elemixsizer.measure", bench, "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        fail(f"{folder}: measure exited {post.returncode}: {post.stderr.strip()}")
    try:
        result["figures"] = read_figures(folder / "post.log")
    except CompareError as error:
        fail(str(error))
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main():
    parser = argparse.ArgumentParser(description="runs conv or dc of the sign-off on the block with another core")
    parser.add_argument("benches", nargs="+", choices=("conv", "dc"))
    parser.add_argument("--corner", default="tt", help="corners, with commas between them")
    parser.add_argument("--core", help="an extracted gilbert_core (default: the schematic's own, as a proof)")
    parser.add_argument("--out", required=True, type=Path, help="folder of the runs")
    parser.add_argument("--cells", type=Path, help="a schematic netlist of another sizing of the block, whose two cells "
                                                   "replace signoff's (the benches must be the same)")
    parser.add_argument("--decks", type=Path, help="signoff's schematic runs to start from (default: made in OUT)")
    parser.add_argument("--steps", type=int, help="time steps a LO period")
    parser.add_argument("--settle-ns", type=float, help="settling before the window")
    parser.add_argument("--hold", action="append", default=[], metavar="NET=VOLTS",
                        help="holds a net of the block's top cell by an ideal source, outside the design")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()

    corners = arguments.corner.split(",")
    decks = arguments.decks
    if decks is None:
        decks = arguments.out / "schematic"
        schematic_runs(arguments.benches, corners, decks, arguments.jobs)
    edits = {key: value for key, value in (("steps", arguments.steps), ("settle_ns", arguments.settle_ns))
             if value is not None}
    if arguments.core is not None:
        core_netlist(arguments.core)
    cells = block_cells(arguments.cells) if arguments.cells else None
    holds = {}
    for item in arguments.hold:
        net, _, volts = item.partition("=")
        try:
            holds[net] = float(volts)
        except ValueError:
            fail(f"--hold {item}: not NET=VOLTS")

    work = [(bench, corner) for bench in arguments.benches for corner in corners]
    for bench, corner in work:
        if not (decks / "spec" / bench / corner / "run.sp").is_file():
            fail(f"{decks}: no run of {bench} at {corner}")
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = pool.map(lambda item: run(decks / "spec" / item[0] / item[1], decks / "spice/.spiceinit",
                                            arguments.out / item[0] / item[1], arguments.core, edits, item[0],
                                            cells, arguments.cells, holds),
                           work)
        for (bench, corner), result in zip(work, results):
            figures = ", ".join(f"{name}={'/'.join(f'{value:.6g}' for value in values)}"
                                for name, values in result["figures"].items())
            print(f"{bench} {corner}: cpu {result['cpu_s']:.1f} s, {figures}", flush=True)


if __name__ == "__main__":
    main()
