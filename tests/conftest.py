import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from elemixsizer import __main__ as cli
from elemixsizer.emit import klayout, magic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SIZES = ROOT / "design/gilbert_mixer/sizes.yaml"
VALID_SIZES = CASES / "sizes.yaml"
TARGET = ROOT / "targets/gilbert_1v5.yaml"
DROP = object()


def run_tool(*arguments, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "elemixsizer", *map(str, arguments)], cwd=cwd,
                          capture_output=True, text=True, env=environment)


def deck_lines(path):
    """The deck's lines, continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


@pytest.fixture
def tool():
    return run_tool


def edited(base, folder, changes, name="case.yaml"):
    """A copy of a YAML file with dotted keys set to new values, or removed with DROP."""
    data = yaml.safe_load(Path(base).read_text())
    for key, value in changes.items():
        *parents, last = key.split(".")
        node = data
        for part in parents:
            node = node[part]
        if value is DROP:
            del node[last]
        else:
            node[last] = value
    path = Path(folder) / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.fixture
def stops(capsys):
    """Runs the tool in this process and gives its exit code and the lines it wrote to stderr."""

    def run(*arguments):
        code = cli.main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        return code, captured.err.strip().splitlines(), captured.out

    return run


def draw(sizes, folder, note="test drawing"):
    """Draws the core of a sizes model through Magic and place.py in a folder and gives its placement summary."""
    python, kit = os.environ.get("PYTHON_EXE"), os.environ.get("PDK_ROOT")
    # a missing tool fails the test, because a drawing that never ran would pass unseen
    if not (python and kit and shutil.which("magic")):
        pytest.fail("needs magic on PATH, PDK_ROOT and PYTHON_EXE")
    magicrc = Path(kit) / "sky130A/libs.tech/magic/sky130A.magicrc"
    (folder / "devices.tcl").write_text(magic.devices_tcl(sizes, note))
    (folder / "place.py").write_text(klayout.place_py(sizes, note))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "devices.tcl"], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=60)
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    subprocess.run([python, "place.py"], cwd=folder, env=environment, capture_output=True, check=True, timeout=60)
    return json.loads((folder / "build/gds/gilbert_core.place.json").read_text())
