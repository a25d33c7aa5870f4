import numpy as np
import pytest
from conftest import figures, run_post
from rawwriter import write_raw

DVDD = 1.8
TIME = np.linspace(0, 900e-6, 90001)
RELEASE = 30e-6
PD = (60e-6, 310e-6)
IDD_RUN = 290e-6
IDD_PD_EARLY = 3.0e-6
IDD_PD_LATE = 1.5e-6


def step(at, low=0.0, high=DVDD):
    return np.where(TIME < at, low, high)


def pulse(rise, fall):
    return step(rise) - step(fall)


def write_case(folder, vod, ready, pd, rst_n=None):
    if rst_n is None:
        rst_n = step(RELEASE)
    supply = np.full_like(TIME, -IDD_RUN)
    if np.any(pd > 0):
        middle = 0.5 * (PD[0] + PD[1])
        supply = np.where((TIME >= PD[0]) & (TIME < middle), -IDD_PD_EARLY, supply)
        supply = np.where((TIME >= middle) & (TIME <= PD[1]), -IDD_PD_LATE, supply)
    digital = np.full_like(TIME, -1e-9)
    outp = 1.0 + vod / 2
    outn = 1.0 - vod / 2
    write_raw(folder / "wake.raw", "Transient Analysis",
              ["time", "v(outp)", "v(outn)", "v(ready)", "v(pd)", "v(rst_n)", "v(dvdd)", "i(vsupply)", "i(vdsupply)"],
              [TIME, outp, outn, ready, pd, rst_n, np.full_like(TIME, DVDD), supply, digital])


def known_case(start, tau, delay, final=0.2e-3):
    """The output decays 50 mV from start with tau; ready rises delay after start."""
    vod = np.full_like(TIME, final + 50e-3)
    after = TIME >= start
    vod[after] = final + 50e-3 * np.exp(-(TIME[after] - start) / tau)
    ready = np.where(TIME >= start + delay, DVDD, 0.0)
    # the settled value is the mean of the last 20 us, which still holds some of the decay
    last = TIME >= TIME[-1] - 20e-6
    residual = np.mean(50e-3 * np.exp(-(TIME[last] - start) / tau))
    settled = tau * np.log(50e-3 / (1e-3 + residual))
    return vod, ready, settled


CASES = {
    "after_reset": (RELEASE, np.zeros_like(TIME)),
    "power_down": (PD[1], pulse(*PD)),
}


@pytest.mark.parametrize("case", sorted(CASES))
@pytest.mark.parametrize("tau", [20e-6, 60e-6])
def test_known_wake(tmp_path, case, tau):
    start, pd = CASES[case]
    vod, ready, settled = known_case(start, tau, 340e-6)
    write_case(tmp_path, vod, ready, pd)
    run = run_post("wake", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["settled_us"] == pytest.approx(settled * 1e6, rel=5e-3)
    assert values["ready_us"] == pytest.approx(340, abs=0.1)
    assert values["wake_us"] == pytest.approx(340, abs=0.1)
    assert values["ready_early"] == 0
    if case == "power_down":
        # the later half of the pulse only
        assert values["idd_pd_ua"] == pytest.approx(IDD_PD_LATE * 1e6, rel=1e-3)
    else:
        assert "idd_pd_ua" not in values


@pytest.mark.parametrize("case", sorted(CASES))
def test_ready_before_settling_is_counted(tmp_path, case):
    # the output settles 160 us after the start while ready rises at 100 us
    start, pd = CASES[case]
    vod, ready, settled = known_case(start, 160e-6 / np.log(50), 100e-6)
    write_case(tmp_path, vod, ready, pd)
    run = run_post("wake", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["ready_early"] == 1
    assert values["wake_us"] == pytest.approx(settled * 1e6, rel=5e-3)
    assert values["wake_us"] > 150


def test_output_never_settling_fails(tmp_path):
    vod, ready, _ = known_case(PD[1], 20e-6, 340e-6)
    vod = vod + 5e-3 * np.sin(2 * np.pi * 20e3 * TIME)
    write_case(tmp_path, vod, ready, pulse(*PD))
    run = run_post("wake", tmp_path)
    assert run.returncode != 0
    assert "not settled" in run.stderr


def test_ready_never_rising_fails(tmp_path):
    vod, ready, _ = known_case(PD[1], 20e-6, 340e-6)
    write_case(tmp_path, vod, np.zeros_like(TIME), pulse(*PD))
    run = run_post("wake", tmp_path)
    assert run.returncode != 0
    assert "does not rise" in run.stderr


@pytest.mark.parametrize("pd", [
    pulse(60e-6, 150e-6) + pulse(200e-6, 310e-6),  # two pulses
    pulse(10e-6, 25e-6),                            # a pulse before the reset release
    step(PD[0]),                                    # pd never falls
])
def test_unexpected_power_down_fails(tmp_path, pd):
    vod, ready, _ = known_case(PD[1], 20e-6, 340e-6)
    write_case(tmp_path, vod, ready, pd)
    run = run_post("wake", tmp_path)
    assert run.returncode != 0
    assert "expected one reset release" in run.stderr


def test_missing_reset_release_fails(tmp_path):
    vod, ready, _ = known_case(PD[1], 20e-6, 340e-6)
    write_case(tmp_path, vod, ready, pulse(*PD), rst_n=np.full_like(TIME, DVDD))
    run = run_post("wake", tmp_path)
    assert run.returncode != 0


def test_missing_raw_file_fails(tmp_path):
    run = run_post("wake", tmp_path)
    assert run.returncode != 0


def test_truncated_raw_file_fails(tmp_path):
    vod, ready, _ = known_case(PD[1], 20e-6, 340e-6)
    write_case(tmp_path, vod, ready, pulse(*PD))
    raw = tmp_path / "wake.raw"
    raw.write_bytes(raw.read_bytes()[:-4000])
    run = run_post("wake", tmp_path)
    assert run.returncode != 0
