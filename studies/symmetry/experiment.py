"""Runs the core offset bench at tt on edited copies of an extracted gilbert_core, one ngspice run a netlist and seed."""
import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIGURES = ("offset_mv", "if_rms_mv", "sa_v", "sb_v", "idd_ma")

# the conditions of the specification's tt corner
CORNER = {"vdd": 1.5, "f_lo": 1.845e9, "f_rf": 1.85e9, "f_if": 5e6, "rsrc_ohm": 50, "lo_dbm": -3,
          "rload_ohm": 20e3, "cload_f": 1e-12}

# the continuous models, as the sign-off runs load them, so that a seed draws the same mismatch
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("experiment: PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root) / "sky130A/libs.tech"


def deck(netlist, bench, seed):
    combined = kit() / "combined"
    body = [line for line in bench.read_text().splitlines()[1:] if not re.match(r"\s*\.end\s*$", line)]
    header = [f"* core offset on {netlist.name}, seed {seed}", f".param MC_MM_SWITCH={1 if seed else 0}",
              ".param MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
              *(f".include {combined / model}" for model in MODELS),
              f".option seed={seed or 1} klu", ".temp 27",
              *(f".param {name}={value:g}" for name, value in CORNER.items())]
    return "\n".join([*header, f'.include "{netlist.resolve()}"', *body, ".end", ""])


def run(netlist, bench, folder, seed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((kit() / "ngspice/spinit").read_text())
    (folder / "run.sp").write_text(deck(netlist, bench, seed))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.out").write_text(result.stdout + result.stderr)
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if result.returncode or match is None:
            sys.exit(f"experiment: {netlist} seed {seed}: no {name} (see {folder / 'run.out'})")
        figures[name] = float(match.group(1))
    return figures


def main():
    parser = argparse.ArgumentParser(description="prints the core offset bench's figures for each netlist")
    parser.add_argument("bench")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--seeds", type=int, default=0, help="mismatch samples 1 to N in place of one nominal run")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/symmetry/runs")
    arguments = parser.parse_args()
    bench = Path(arguments.bench)
    seeds = list(range(1, arguments.seeds + 1)) or [0]
    cases = [(Path(name), seed) for name in arguments.netlists for seed in seeds]

    def one(case):
        netlist, seed = case
        return run(netlist, bench, Path(arguments.out) / netlist.stem / f"seed_{seed}", seed)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(one, cases))
    for name in arguments.netlists:
        values = [figures for (netlist, seed), figures in zip(cases, results) if netlist == Path(name)]
        if len(values) == 1:
            print(Path(name).stem, " ".join(f"{key}={value:.4g}" for key, value in values[0].items()))
            continue
        offsets = [figures["offset_mv"] for figures in values]
        print(f"{Path(name).stem} offset_mv over {len(offsets)} seeds: mean {statistics.mean(offsets):.3f} "
              f"sigma {statistics.stdev(offsets):.3f} least {min(offsets):.3f} greatest {max(offsets):.3f}")


if __name__ == "__main__":
    sys.exit(main())
