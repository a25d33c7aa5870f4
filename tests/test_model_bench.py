import numpy as np
import pytest
from conftest import figures as read_figures

from measure.errors import MeasureError

from model import bench, characterise


def test_figures_are_absolute_errors_in_percent():
    model = {"1p6": (3.0e6, 0.0), "3": (9.0e6, 0.2), "4p4": (15.0e6, 1.0), "servo": 3.0e3}
    transistor = {"1p6": (3.3e6, 0.0), "3": (10.0e6, 0.1), "4p4": (12.0e6, 1.3), "servo": 4.0e3}
    values = read_figures("\n".join(bench.figures(model, transistor, 11e-9, 10e-9)))
    assert values["bw_error_pct"] == pytest.approx(10.0)
    assert values["bw_error_1p6_pct"] == pytest.approx(100 * 0.3 / 3.3, rel=1e-3)
    assert values["bw_error_4p4_pct"] == pytest.approx(25.0)
    assert values["bw_mhz"] == pytest.approx(9.0)
    assert values["bw_transistor_mhz"] == pytest.approx(10.0)
    assert values["in_rms_na"] == pytest.approx(11.0)
    assert values["noise_error_pct"] == pytest.approx(10.0)
    assert values["servo_corner_khz"] == pytest.approx(3.0)
    assert values["servo_corner_error_pct"] == pytest.approx(25.0)


def test_low_corner_of_a_known_high_pass():
    frequency = np.logspace(1, 7, 601)
    response = 40e3 * (1j * frequency / 3e3) / (1 + 1j * frequency / 3e3)
    assert bench.low_corner(frequency, response) == pytest.approx(3e3, rel=0.01)


def test_low_corner_needs_a_drop():
    frequency = np.logspace(1, 7, 61)
    with pytest.raises(MeasureError):
        bench.low_corner(frequency, np.full(frequency.size, 40e3 + 0j))


def test_code_lines_set_each_bit():
    lines = bench.code_lines((2, 1), 1.8)
    assert lines == ["alter @vrt0[dc] = 0", "alter @vrt1[dc] = 1.8", "alter @vct0[dc] = 1.8", "alter @vct1[dc] = 0"]


def test_trimmed_codes_follow_the_pole():
    rf = 21e3
    frequency = np.logspace(6, 7, 11)
    impedances = {(rt, 1): 9e3 - 1e3 * rt + 1 / (2j * np.pi * frequency * 2.5e-12) for rt in range(4)}
    shunts = characterise.Shunts(frequency, impedances)
    trims = bench.trimmed_codes({"rf1": rf, "rf2": rf}, shunts, {"low": 3.3e6, "high": 3.9e6})
    # the smallest RT gives the highest zero
    assert trims == {"low": (0, 1), "high": (3, 1)}


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
