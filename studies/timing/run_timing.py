"""Times one LO-on transient of gilbert_core on the schematic and on the extracted netlist."""
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "studies/timing/core_lo_on.sp"
NETLISTS = {
    "schematic": ROOT / "design/gilbert_mixer/gilbert_mixer.spice",
    "extracted": ROOT / "build/extracted/gilbert_core.spice",
    "coarse": ROOT / "build/timing/gilbert_core_coarse.spice",
}
EXTRACT = "signoff extract signoff/gilbert_mixer.toml gilbert_core"
COARSE_SCRIPT = "studies/timing/extract_coarse.tcl"


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("run_timing: PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root) / "sky130A/libs.tech" / relative


def coarse_extraction():
    """Runs the coarse Magic extraction and wraps it in the schematic's port order."""
    target = NETLISTS["coarse"]
    target.parent.mkdir(parents=True, exist_ok=True)
    magicrc = kit_file("magic/sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), COARSE_SCRIPT],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        sys.exit(f"run_timing: the coarse extraction failed (magic exited {result.returncode})")
    schematic = NETLISTS["schematic"].read_text()
    ports = re.search(r"^\.subckt gilbert_core (.+)$", schematic, re.MULTILINE).group(1).split()
    text = target.read_text()
    header = re.search(r"^\.subckt gilbert_core (.+)$", text, re.MULTILINE)
    if header is None or sorted(header.group(1).split()) != sorted(ports):
        sys.exit("run_timing: the coarse extraction does not carry the schematic's ports")
    text = text.replace(header.group(0), f".subckt gilbert_core_coarse {header.group(1)}")
    text += (f"\n.subckt gilbert_core {' '.join(ports)}\n"
             f"xcoarse {header.group(1)} gilbert_core_coarse\n.ends\n")
    target.write_text(text)
REPORT = ROOT / "reports/timing.md"
FIGURES = ("idd", "vif", "va")
REPEATS = 3
TIMED_NS = 40 + 37 / 1.845
CONV_NS = 440


def run(view, netlist, folder):
    if not netlist.is_file():
        sys.exit(f"run_timing: {netlist}: missing netlist for the {view} run")
    folder.mkdir(parents=True, exist_ok=True)
    spinit = kit_file("ngspice/spinit")
    (folder / ".spiceinit").write_text(spinit.read_text())
    library = kit_file("combined/sky130.lib.spice")
    deck = folder / "deck.sp"
    deck.write_text(f"* timing run on the {view} netlist\n.lib \"{library}\" tt\n"
                    f".include \"{netlist}\"\n.include \"{BENCH}\"\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    analysis, elapsed = [], []
    for _ in range(REPEATS):
        start = time.perf_counter()
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment)
        elapsed.append(time.perf_counter() - start)
        (folder / "ngspice.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            sys.exit(f"run_timing: {view}: ngspice exited {result.returncode}")
        match = re.search(r"Total analysis time \(seconds\) = (\S+)", result.stdout)
        if match is None:
            sys.exit(f"run_timing: {view}: ngspice printed no analysis time")
        analysis.append(float(match.group(1)))
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if match is None:
            sys.exit(f"run_timing: {view}: ngspice printed no {name} (see {folder / 'ngspice.out'})")
        figures[name] = float(match.group(1))
    return statistics.median(analysis), statistics.median(elapsed), figures


def main():
    coarse_extraction()
    results = {view: run(view, path, ROOT / "build/timing" / view) for view, path in NETLISTS.items()}
    ratio = results["extracted"][0] / results["schematic"][0]
    elapsed_ratio = results["extracted"][1] / results["schematic"][1]
    coarse_ratio = results["coarse"][0] / results["schematic"][0]
    counts = {view: sum(1 for line in path.read_text().splitlines() if line[:1] in "Rr")
              for view, path in NETLISTS.items()}
    supply = sum(1 for line in NETLISTS["extracted"].read_text().splitlines()
                 if line[:1] in "Rr" and line.split()[1].split("__")[0] in ("GND", "VDD"))
    supply_share = 100 * supply / counts["extracted"]
    rows = "\n".join(
        f"| {view} | {analysis:.2f} | {elapsed:.2f} | {-figures['idd'] * 1e3:.3f} | {figures['va']:.3f} "
        f"| {figures['vif'] * 1e3:.1f} |"
        for view, (analysis, elapsed, figures) in results.items())
    conv_scale = CONV_NS / TIMED_NS
    conv_minutes = {view: results[view][0] * conv_scale / 60 for view in results}
    REPORT.write_text(f"""<!-- generated by studies/timing/run_timing.py (make timing); do not edit -->
# Extracted against schematic simulation time

One transient of `gilbert_core` with the LO running was timed on each netlist. The bench
(`studies/timing/core_lo_on.sp`) holds ideal 1.6 kohm loads with 1 pF, ideal gate biases,
and 50 ohm RF and LO sources on each side. It runs 40 ns of settling plus 37 LO periods
({TIMED_NS:.1f} ns) at a step of a 48th of the LO period, at tt and 27 C, with one ngspice
thread. Each netlist was run {REPEATS} times and the table gives the medians. The analysis
time is what ngspice reports for the transient itself, and the wall time adds the loading
of the models.

| Netlist | Analysis time (s) | Wall time (s) | Mean supply current (mA) | Mean node A (V) | Mean IF (mV) |
|---|---|---|---|---|---|
{rows}

The netlists are the schematic (`design/gilbert_mixer/gilbert_mixer.spice`), signoff's RC
extraction (`{EXTRACT}`), and a coarse Magic extraction (`{COARSE_SCRIPT}`) that keeps
every capacitance but draws no resistor mesh on GND and VDD and merges small resistors.

The transient on signoff's extraction took {ratio:.0f} times as long as on the schematic
({elapsed_ratio:.0f} times in wall time), against the factor of 5 that the CI budget
assumed. The extraction holds {counts["extracted"]} resistors, {supply_share:.0f} % of them on GND
and VDD (the supply plates, the guard rings and the source contacts), and the coarse
extraction, which drops those meshes, runs {results["extracted"][0] / results["coarse"][0]:.0f}
times faster. Scaled to a {CONV_NS:.0f} ns conv run, one run would take about
{conv_minutes["extracted"]:.0f} minutes on signoff's extraction and
{conv_minutes["coarse"]:.1f} minutes on the coarse one ({coarse_ratio:.0f} times the
schematic), so the spec benches cannot run on signoff's extraction within CI's hour. The
coarse netlist is the kind of extraction that the `extracted` key of the sign-off
configuration accepts, the fallback for this case. Note that it leaves out the resistance
of the supply nets and their source contacts. In signoff's extraction that resistance
lowers the mean supply current by
{100 * (1 - results["extracted"][2]["idd"] / results["schematic"][2]["idd"]):.1f} % against
the schematic, so a coarse sign-off must hold that loss in the design's margin.

The mean IF is not an offset, because the window holds only a tenth of the 5 MHz IF period
of the RF tone. It and the other figures are printed to show that the netlists simulate
the same circuit.

The runs were made on a machine with {os.cpu_count()} cores by `make timing`, after
`make views layout`.
""")
    print(f"schematic {results['schematic'][0]:.2f} s, extracted {results['extracted'][0]:.2f} s, "
          f"coarse {results['coarse'][0]:.2f} s, ratio {ratio:.1f} (wall {elapsed_ratio:.1f})")


if __name__ == "__main__":
    main()
