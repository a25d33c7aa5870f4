import shutil
import subprocess
import sys

import pytest
from conftest import ROOT, run_ngspice
from test_ac import rlc


def test_plots_are_written(tmp_path):
    pytest.importorskip("matplotlib")
    run = tmp_path / "run"
    for name, params in {"ac_led": rlc(5e6, 1.0, 2.0), "ac_ct0": rlc(5e6, 2.0, 2.0)}.items():
        work = run_ngspice("rlc.sp", tmp_path / name, params)
        run.mkdir(exist_ok=True)
        shutil.copy(work / "response.raw", run / f"{name}.raw")
    shutil.copy(ROOT / "benches" / "prbs7.inc", run / "prbs7.inc")
    run_ngspice("eye_twopole.sp", run)

    out = tmp_path / "plots"
    subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), str(run), str(run), str(out)], check=True)
    for name in ("ac_response.png", "eye.png"):
        size = (out / name).stat().st_size
        assert 5_000 < size < 100_000
