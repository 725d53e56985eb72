import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SIZES = ROOT / "design/gilbert_mixer/sizes.yaml"
TARGET = ROOT / "targets/gilbert_1v5.yaml"


def run_tool(*arguments, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "elemixsizer", *map(str, arguments)], cwd=cwd,
                          capture_output=True, text=True, env=environment)


@pytest.fixture
def tool():
    return run_tool
