"""Loop gain of the VBP loop at the LO-off operating point, from signoff's run folders of the amplifier probe."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# The loop is broken at MA6's gate, the one point that both the VR and the VM path pass. AO drives it
# from a high impedance into a gate, so the break takes a voltage and a current injection (Middlebrook).
GATE = re.compile(r"^(XMA6 \S+ )AO ", re.MULTILINE)
INJECTION = """Vz xdut.aob xdut.ao dc 0 ac {vac}
Iz 0 xdut.aob dc 0 ac {iac}
.param vac=1 iac=0
.control
set num_threads=1
ac dec 20 1k 10G
let voltage_ratio = -v(xdut.ao)/v(xdut.aob)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1k 10G
let current_ratio = i(vz)/(1 - i(vz))
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
let low_db = magnitude[0]
echo low_db = $&low_db
meas ac unity_hz when magnitude=0
meas ac unity_phase find phase when magnitude=0
meas ac inverted_hz when phase=-180
meas ac inverted_db find magnitude when phase=-180
meas ac spacing_db find magnitude at={spacing}
meas ac spacing_phase find phase at={spacing}
.endc
.end
"""
# the conv tones' spacing, at which node A's common mode carries the second-order product f2 - f1
SPACING_HZ = 7.5e6
CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^(low_db|unity_hz|unity_phase|inverted_hz|inverted_db|spacing_db|spacing_phase)\s+=\s+(\S+)",
                    re.MULTILINE)


def fail(message):
    sys.exit(f"loop_gain: {message}")


def loop_gain(run, out):
    cells = (run / "cells.spice").read_text()
    if len(GATE.findall(cells)) != 1:
        fail(f"{run / 'cells.spice'}: no single MA6 with its gate on AO")
    deck = (run / "run.sp").read_text()
    head = deck[:deck.index(".control")]
    head = "\n".join(line for line in head.splitlines() if not line.startswith(".tran")) + "\n"

    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text(GATE.sub(r"\1AOB ", cells))
    (out / "run.sp").write_text(head + INJECTION.replace("{spacing}", f"{SPACING_HZ:g}"))
    # signoff's .spiceinit sets the compatibility mode that the kit's models need
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((run.parents[2] / "spice").resolve()), OMP_NUM_THREADS="1")
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, stdin=subprocess.DEVNULL, check=False)
    text = (out / "run.log").read_text()
    if result.returncode != 0:
        fail(f"{out / 'run.log'}: ngspice exited {result.returncode}")
    # A loop whose phase never reaches -180 degrees has no gain margin, so those two measures may fail.
    errors = [line.strip() for line in re.findall(r"^\s*error\b.*$", text, re.IGNORECASE | re.MULTILINE)
              if not re.search(r"measure\s+inverted_(hz|db)\b", line)]
    if errors:
        fail(f"{out / 'run.log'}: ngspice printed '{errors[0]}'")
    found = dict(FIGURE.findall(text))
    for name, what in (("low_db", "no low-frequency gain"), ("unity_hz", "no crossover"),
                       ("spacing_db", "no gain at the tone spacing"), ("spacing_phase", "no phase at the tone spacing")):
        if name not in found:
            fail(f"{out / 'run.log'}: {what} found")
    return {name: float(value) for name, value in found.items()}


def main():
    parser = argparse.ArgumentParser(description="prints the VBP loop's gain, crossover and margins at each corner")
    parser.add_argument("run", type=Path, help="signoff's output folder of the amp probe")
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args()

    spacing = f"{SPACING_HZ / 1e6:g} MHz"
    print(f"| Corner | Loop gain at 1 kHz (dB) | Crossover (MHz) | Phase margin (deg) | Gain margin (dB) | "
          f"Loop gain at {spacing} (dB) | Loop phase at {spacing} (deg) |")
    print("|---|---|---|---|---|---|---|")
    folder = arguments.run / "spec" / "amp"
    for run in [folder / corner for corner in CORNERS if (folder / corner).is_dir()]:
        found = loop_gain(run, arguments.out / run.name)
        margin = -found["inverted_db"] if "inverted_db" in found else float("inf")
        print(f"| {run.name} | {found['low_db']:.1f} | {found['unity_hz'] / 1e6:.1f} | {180 + found['unity_phase']:.1f} | "
              f"{margin:.1f} | {found['spacing_db']:.1f} | {found['spacing_phase']:.1f} |")


if __name__ == "__main__":
    main()
