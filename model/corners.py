import subprocess
import tomllib
from pathlib import Path

from .bench import Corner
from .spice import ROOT, SimulationError

CONFIG = "signoff/iritia.toml"
LIMITS = ROOT / "signoff" / "iritia.limits.toml"


def corner_settings(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner {name} in {LIMITS.name}")
    return corners[name]


def prepare(name, out):
    """Runs the model bench at one corner through signoff, for its kit header and extracted netlist."""
    out = Path(out).resolve()
    run = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", name, "--out", str(out / "signoff")],
                         cwd=ROOT, capture_output=True, text=True)
    (out / "signoff.log").write_text(run.stdout + run.stderr)
    folder = out / "signoff" / "spec" / "model" / name
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    if run.returncode != 0 or not header.is_file() or not netlist.is_file():
        raise SimulationError(f"signoff sim of the model bench at {name} failed (see {out / 'signoff.log'})")
    settings = corner_settings(name)
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    return Corner(work, header, netlist, settings["vdd"], settings["temp"]), run.stdout
