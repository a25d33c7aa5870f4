import shutil
import subprocess
import sys

import numpy as np

from conftest import ROOT, run_ngspice
from test_ac import rlc
from test_noise import write_noise_case
from test_wake import PD, known_case, pulse, write_case


def test_plots_are_written(tmp_path):
    spec = tmp_path / "spec"
    for corner, peak in (("tt", 1.0), ("slow", 1.5), ("fast", 0.8)):
        run = spec / "ac" / f"{corner}_iamb_2e-05"
        run.mkdir(parents=True)
        for name, params in {"ac_led": rlc(5e6, peak, 2.0), "ac_ct0": rlc(5e6, 2.0, 2.0)}.items():
            work = run_ngspice("rlc.sp", tmp_path / corner / name, params)
            shutil.copy(work / "response.raw", run / f"{name}.raw")
        (run / "run.log").write_text("trim_rt_code = 2\ntrim_ct_code = 1\n")

    eye_run = spec / "eye" / "tt"
    eye_run.mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "prbs7.inc", eye_run / "prbs7.inc")
    run_ngspice("eye_twopole.sp", eye_run)

    wake_run = spec / "wake" / "tt_wakecase_1"
    wake_run.mkdir(parents=True)
    vod, ready, _ = known_case(PD[1], 40e-6, 340e-6)
    write_case(wake_run, vod, ready, pulse(*PD))

    for corner in ("tt", "slow", "fast"):
        noise_run = spec / "noise" / corner
        noise_run.mkdir(parents=True)
        write_noise_case(noise_run, {"r1": np.full(201, 1e-9)})

    out = tmp_path / "plots"
    subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), str(spec), str(out)], check=True)
    for name in ("ac_response.png", "ac_corners.png", "eye.png", "wake.png", "noise_density.png"):
        size = (out / name).stat().st_size
        assert 5_000 < size < 100_000


def test_missing_trim_code_fails(tmp_path):
    spec = tmp_path / "spec"
    run = spec / "ac" / "tt_iamb_2e-05"
    run.mkdir(parents=True)
    (run / "run.log").write_text("no trim here\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), str(spec), str(tmp_path / "plots")],
                            capture_output=True, text=True)
    assert result.returncode != 0
