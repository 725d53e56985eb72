import math
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

PROBE = ROOT / "studies/probes/loop_gain.py"


def probe_folder(tmp_path, cells=None):
    run = tmp_path / "probe/spec/amp/tt"
    run.mkdir(parents=True)
    (tmp_path / "probe/spice").mkdir()
    shutil.copy(CASES / "loop/run.sp", run)
    (run / "cells.spice").write_text(cells if cells is not None else (CASES / "loop/cells.spice").read_text())
    return tmp_path / "probe"


def run_probe(folder, out):
    return subprocess.run([sys.executable, str(PROBE), str(folder), "--out", str(out)], capture_output=True, text=True)


def test_two_pole_loop_by_hand(tmp_path):
    result = run_probe(probe_folder(tmp_path), tmp_path / "loop")
    assert result.returncode == 0, result.stderr
    row = [line for line in result.stdout.splitlines() if line.startswith("| tt ")][0]
    low, crossover, phase, gain_margin, spacing_db, spacing_phase = (float(cell) for cell in row.strip("|").split("|")[1:])

    # T = 100 / ((1 + jf/1 MHz)(1 + jf/100 MHz)), negative feedback
    poles = (1 / (2 * math.pi * 100e3 * 1.5915e-12), 1 / (2 * math.pi * 1e3 * 1.5915e-12))
    magnitude = lambda f: 100 / math.prod(math.hypot(1, f / pole) for pole in poles)
    low_f, high_f = 1e6, 1e9
    for _ in range(60):
        middle = math.sqrt(low_f * high_f)
        low_f, high_f = (middle, high_f) if magnitude(middle) > 1 else (low_f, middle)
    unity = math.sqrt(low_f * high_f)
    margin = 180 - math.degrees(sum(math.atan(unity / pole) for pole in poles))

    # at the 7.5 MHz tone spacing: 40 dB less 17.6 dB and 0.02 dB, and a lag of 82.4 and 4.3 degrees
    spacing = 7.5e6
    lag = math.degrees(sum(math.atan(spacing / pole) for pole in poles))

    assert low == pytest.approx(40.0, abs=0.1)
    assert crossover == pytest.approx(unity / 1e6, rel=0.03)
    assert phase == pytest.approx(margin, abs=1.0)
    assert math.isinf(gain_margin)
    assert spacing_db == pytest.approx(20 * math.log10(magnitude(spacing)), abs=0.1)
    assert (spacing_db, lag) == pytest.approx((22.4, 86.7), abs=0.1)
    assert spacing_phase == pytest.approx(-lag, abs=1.0)


@pytest.mark.parametrize("cells, complaint", [
    ("* no amplifier here\n.subckt gilbert_mixer ref\nR1 AO 0 1k\n.ends gilbert_mixer\n", "no single MA6"),
    ((CASES / "loop/cells.spice").read_text().replace("G1 out 0 in 0 1m", "G1 out 0 in 0 nosuchvalue"), "loop_gain:"),
])
def test_a_missing_or_garbled_loop_fails(tmp_path, cells, complaint):
    result = run_probe(probe_folder(tmp_path, cells), tmp_path / "loop")
    assert result.returncode != 0
    assert complaint in result.stderr
