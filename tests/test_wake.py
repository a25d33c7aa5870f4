import numpy as np
import pytest
from conftest import figures, run_post
from rawwriter import write_raw

DVDD = 1.8
TIME = np.linspace(0, 1600e-6, 160001)
RELEASE = 30e-6
PD = ((450e-6, 600e-6), (1000e-6, 1150e-6))
IDD_RUN = 290e-6
IDD_PD = (1.2e-6, 1.5e-6)


def step(at, low=0.0, high=DVDD):
    return np.where(TIME < at, low, high)


def settling(start, amplitude, tau, final):
    return np.where(TIME < start, final, final + amplitude * np.exp(-(TIME - start) / tau))


def write_case(folder, vod, ready, rst_n=None, pd=None):
    if rst_n is None:
        rst_n = step(RELEASE)
    if pd is None:
        pd = sum(step(rise) - step(fall) for rise, fall in PD)
    supply = np.full_like(TIME, -IDD_RUN)
    for (rise, fall), current in zip(PD, IDD_PD):
        supply = np.where((TIME >= rise) & (TIME <= fall), -current, supply)
    digital = np.full_like(TIME, -1e-9)
    outp = 1.0 + vod / 2
    outn = 1.0 - vod / 2
    write_raw(folder / "wake.raw", "Transient Analysis",
              ["time", "v(outp)", "v(outn)", "v(ready)", "v(pd)", "v(rst_n)", "v(dvdd)", "i(vsupply)", "i(vdsupply)"],
              [TIME, outp, outn, ready, pd, rst_n, np.full_like(TIME, DVDD), supply, digital])


def known_case(taus, readies, finals=(0.2e-3, -0.3e-3, 0.1e-3)):
    """Each wake-up decays 50 mV with its own time constant; ready rises at its own delay."""
    starts = (RELEASE, PD[0][1], PD[1][1])
    ends = (PD[0][0], PD[1][0], TIME[-1])
    vod = np.zeros_like(TIME)
    ready = np.zeros_like(TIME)
    for start, end, tau, delay, final in zip(starts, ends, taus, readies, finals):
        span = (TIME >= start) & ((TIME < end) | (end == TIME[-1]))
        vod[span] = final + 50e-3 * np.exp(-(TIME[span] - start) / tau)
        ready[span & (TIME >= start + delay)] = DVDD
    # the settled value is the mean of the last 20 us, which still holds some of the decay
    settled = []
    for start, end, tau in zip(starts, ends, taus):
        last = (TIME >= end - 20e-6) & (TIME <= end)
        residual = np.mean(50e-3 * np.exp(-(TIME[last] - start) / tau))
        settled.append(tau * np.log(50e-3 / (1e-3 + residual)))
    return vod, ready, settled


@pytest.mark.parametrize("taus", [(20e-6, 40e-6, 60e-6), (60e-6, 40e-6, 20e-6)])
def test_known_wakes_and_worst(tmp_path, taus):
    readies = (340e-6, 340e-6, 340e-6)
    vod, ready, settled = known_case(taus, readies)
    write_case(tmp_path, vod, ready)
    run = run_post("wake", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["settled_after_reset_us"] == pytest.approx(settled[0] * 1e6, rel=5e-3)
    assert values["settled_light_fall_us"] == pytest.approx(settled[2] * 1e6, rel=5e-3)
    assert values["ready_light_rise_us"] == pytest.approx(340, abs=0.1)
    assert values["wake_us"] == pytest.approx(340, abs=0.1)
    assert values["ready_early"] == 0
    assert values["idd_pd_ua"] == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("slow", [0, 2])
def test_ready_before_settling_is_counted(tmp_path, slow):
    # one wake-up settles after 160 us while ready rises at 100 us
    taus = [20e-6, 20e-6, 20e-6]
    taus[slow] = 160e-6 / np.log(50)
    vod, ready, settled = known_case(tuple(taus), (100e-6, 100e-6, 100e-6))
    write_case(tmp_path, vod, ready)
    run = run_post("wake", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["ready_early"] == 1
    assert values["wake_us"] == pytest.approx(160, rel=5e-3)


def test_output_never_settling_fails(tmp_path):
    vod, ready, _ = known_case((20e-6, 20e-6, 20e-6), (340e-6,) * 3)
    vod = vod + 5e-3 * np.sin(2 * np.pi * 20e3 * TIME)
    write_case(tmp_path, vod, ready)
    run = run_post("wake", tmp_path)
    assert run.returncode != 0
    assert "not settled" in run.stderr


def test_ready_never_rising_fails(tmp_path):
    vod, ready, _ = known_case((20e-6, 20e-6, 20e-6), (340e-6,) * 3)
    ready[TIME > PD[1][1]] = 0.0
    write_case(tmp_path, vod, ready)
    run = run_post("wake", tmp_path)
    assert run.returncode != 0
    assert "does not rise" in run.stderr


def test_missing_power_down_pulse_fails(tmp_path):
    vod, ready, _ = known_case((20e-6, 20e-6, 20e-6), (340e-6,) * 3)
    write_case(tmp_path, vod, ready, pd=step(PD[0][0]) - step(PD[0][1]))
    run = run_post("wake", tmp_path)
    assert run.returncode != 0


def test_missing_raw_file_fails(tmp_path):
    run = run_post("wake", tmp_path)
    assert run.returncode != 0


def test_truncated_raw_file_fails(tmp_path):
    vod, ready, _ = known_case((20e-6, 20e-6, 20e-6), (340e-6,) * 3)
    write_case(tmp_path, vod, ready)
    raw = tmp_path / "wake.raw"
    raw.write_bytes(raw.read_bytes()[:-4000])
    run = run_post("wake", tmp_path)
    assert run.returncode != 0
