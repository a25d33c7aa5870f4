import numpy as np
import pytest
from conftest import figures, run_post
from rawwriter import write_raw

from measure import settle

FINAL_P = 0.95
FINAL_N = 0.85
TIME = np.linspace(0, 200e-6, 20001)


def outputs(diff_error, cm_error):
    diff = FINAL_P - FINAL_N + diff_error
    cm = 0.5 * (FINAL_P + FINAL_N) + cm_error
    return cm + diff / 2, cm - diff / 2


def write_case(folder, startup, step):
    write_raw(folder / "startup_op.raw", "Operating Point", ["v(outp)", "v(outn)"], [[FINAL_P], [FINAL_N]])
    for name, (outp, outn) in (("startup.raw", startup), ("step.raw", step)):
        write_raw(folder / name, "Transient Analysis", ["time", "v(outn)", "v(outp)"], [TIME, outn, outp])


def decaying(amplitude, tau, start=0.0):
    return np.where(TIME < start, 0.0, amplitude * np.exp(-(TIME - start) / tau))


@pytest.mark.parametrize("diff_tau, cm_tau", [(10e-6, 2e-6), (2e-6, 10e-6)])
def test_settles_at_known_time(tmp_path, diff_tau, cm_tau):
    # the later of the two band entries counts, whichever band it is
    startup = outputs(decaying(0.2, diff_tau), decaying(-0.8, cm_tau))
    expected = max(diff_tau * np.log(0.2 / 1e-3), cm_tau * np.log(0.8 / 10e-3))
    step = outputs(decaying(0.05, 3e-6, 20e-6) - np.where(TIME < 20e-6, 0.02, 0), decaying(0.05, 1e-6, 20e-6))
    write_case(tmp_path, startup, step)

    run = run_post("startup", tmp_path, "--step-start-us", "20")
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["settle_us"] == pytest.approx(expected * 1e6, rel=2e-3)
    assert values["step_us"] == pytest.approx(3 * np.log(50), rel=2e-3)


def test_stuck_outside_band_fails(tmp_path):
    stuck = outputs(decaying(0.2, 5e-6) + 5e-3, decaying(-0.8, 2e-6))
    write_case(tmp_path, stuck, outputs(0 * TIME, 0 * TIME))
    run = run_post("startup", tmp_path, "--step-start-us", "20")
    assert run.returncode != 0 and run.stdout == ""
    assert "ends outside" in run.stderr


def test_still_moving_at_the_end(tmp_path):
    # 40 us time constant: 3.7 mV left at the end of the run
    moving = outputs(decaying(0.5, 40e-6), 0 * TIME)
    settled = outputs(decaying(0.2, 5e-6), 0 * TIME)
    write_case(tmp_path, moving, settled)
    run = run_post("startup", tmp_path, "--step-start-us", "20")
    assert run.returncode != 0 and run.stdout == ""

    write_case(tmp_path, settled, outputs(decaying(0.5, 40e-6, 20e-6), 0 * TIME))
    run = run_post("startup", tmp_path, "--step-start-us", "20")
    assert run.returncode == 0, run.stderr
    assert "settle_us" in figures(run.stdout) and "step_us" not in figures(run.stdout)
    assert "did not settle" in run.stdout


def test_step_inside_bands_throughout():
    diff = 0.1 + 0.5e-3 * np.sin(TIME * 1e6)
    time = settle.settle_time(TIME, 0.5 + diff / 2, 0.5 - diff / 2, 0.1, 0.5, start=20e-6)
    assert time == 20e-6


def test_band_edges():
    # a common-mode error that leaves the band again after entering it
    cm = np.where(TIME < 50e-6, 0.0, 0.02) * (TIME < 60e-6)
    time = settle.settle_time(TIME, 0.5 + cm, 0.5 + cm, 0.0, 0.5)
    assert time == pytest.approx(60e-6, abs=0.02e-6)
    assert settle.settle_time(TIME, 0.5 + cm + 0.02, 0.5 + cm + 0.02, 0.0, 0.5) is None
