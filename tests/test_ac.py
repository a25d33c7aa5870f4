import shutil

import numpy as np
import pytest
from conftest import figures, run_ngspice, run_post

from measure import ac

CAPACITANCE = 1e-9


def second_order(frequency, natural, quality, gain=1.0):
    ratio = frequency / natural
    return gain / (1 - ratio ** 2 + 1j * ratio / quality)


def rlc(natural, quality, gain):
    inductance = 1 / ((2 * np.pi * natural) ** 2 * CAPACITANCE)
    return {"res": np.sqrt(inductance / CAPACITANCE) / quality, "ind": inductance, "cap": CAPACITANCE, "gain": gain}


def expected_db(natural, quality):
    frequency = np.logspace(5, 9, 400001)
    magnitude = np.abs(second_order(frequency, natural, quality))
    normalised = 20 * np.log10(magnitude / magnitude[0])
    corner = frequency[np.nonzero(normalised <= -ac.DROP_DB)[0][0]]
    return corner, normalised.max()


@pytest.fixture(scope="module")
def ac_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    cases = {"ac_pd": rlc(20e6, 0.5, 1e4), "ac_led": rlc(5e6, 1.0, 2.0), "ac_ct0": rlc(5e6, 2.0, 2.0)}
    for name, params in cases.items():
        work = run_ngspice("rlc.sp", folder / name, params)
        shutil.copy(work / "response.raw", folder / f"{name}.raw")
    return folder


def test_post_ac(ac_folder):
    run = run_post("ac", ac_folder)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert set(values) == {"zt_mid_dbohm", "bw_mhz", "peaking_db", "ct0_peaking_db"}

    mid = abs(second_order(100e3, 20e6, 0.5, 1e4))
    assert values["zt_mid_dbohm"] == pytest.approx(20 * np.log10(mid), abs=0.01)
    corner, peaking = expected_db(5e6, 1.0)
    assert values["bw_mhz"] == pytest.approx(corner / 1e6, rel=0.003)
    assert values["peaking_db"] == pytest.approx(peaking, abs=0.02)
    assert peaking == pytest.approx(20 * np.log10(1 / np.sqrt(0.75)), abs=0.005)
    _, peaking_ct0 = expected_db(5e6, 2.0)
    assert values["ct0_peaking_db"] == pytest.approx(peaking_ct0, abs=0.05)


def bump(frequency, center, height):
    # unity away from its center, height times at the center
    ratio = frequency / center
    return (1 - ratio ** 2 + 1j * ratio / 5) / (1 - ratio ** 2 + 1j * ratio / (5 * height))


def notch(frequency, center):
    ratio = frequency / center
    return (1 - ratio ** 2) / (1 - ratio ** 2 + 1j * ratio)


def test_peaking_is_largest_in_either_order():
    frequency = np.logspace(4, 9, 501)
    low = 20 * np.log10(1.3)
    high = 20 * np.log10(1.6)
    first = bump(frequency, 1e6, 1.6) * bump(frequency, 100e6, 1.3)
    second = bump(frequency, 1e6, 1.3) * bump(frequency, 100e6, 1.6)
    assert ac.peaking_db(frequency, first) == pytest.approx(high, abs=0.01)
    assert ac.peaking_db(frequency, second) == pytest.approx(high, abs=0.01)
    assert high - low > 1


def test_bandwidth_takes_first_drop():
    # the notch at 2 MHz passes -3 dB where 1 - x^2 = x, before the peak at 50 MHz recovers
    frequency = np.logspace(4, 9, 501)
    response = notch(frequency, 2e6) * bump(frequency, 50e6, 2.0)
    assert ac.bandwidth(frequency, response) == pytest.approx(2e6 * (np.sqrt(5) - 1) / 2, rel=0.002)
    assert ac.peaking_db(frequency, response) == pytest.approx(20 * np.log10(2), abs=0.05)


def test_bandwidth_fails_without_drop():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(Exception, match="never falls"):
        ac.bandwidth(frequency, np.ones_like(frequency, dtype=complex))


def test_missing_mid_frequency_fails():
    frequency = np.logspace(5.5, 9, 101)
    with pytest.raises(Exception, match="outside the sweep"):
        ac.magnitude_at(frequency, np.ones_like(frequency), 100e3)
