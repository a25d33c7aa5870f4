import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def run_ngspice(deck, folder, params=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if params is not None:
        (folder / "params.inc").write_text("".join(f".param {name}={value}\n" for name, value in params.items()))
    shutil.copy(CASES / deck, folder / deck)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return folder


def run_post(bench, folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.post", bench, *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, _, value = line.partition("=")
            values[name.strip()] = float(value)
    return values


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return run_ngspice
