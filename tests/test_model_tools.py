import sys

import pytest
from conftest import ROOT

from measure.errors import MeasureError

sys.path.insert(0, str(ROOT / "tools"))
import prbs15  # noqa: E402
import trim_sweep  # noqa: E402


@pytest.mark.parametrize("order", [0, 1])
def test_widest_code_under_the_peaking_limit_in_either_order(order):
    entries = [((3, 1), (14e6, 1.2)), ((2, 1), (12e6, 0.1)), ((3, 2), (15e6, 1.6))]
    if order:
        entries.reverse()
    assert trim_sweep.widest(dict(entries)) == (3, 1)


def test_widest_code_needs_one_under_the_limit():
    with pytest.raises(MeasureError):
        trim_sweep.widest({(3, 1): (14e6, 1.5), (3, 2): (15e6, 2.0)})


def test_sweep_names():
    assert len(trim_sweep.POLES) == 15
    assert trim_sweep.POLES[0] == 1.6e6 and trim_sweep.POLES[-1] == 4.4e6
    assert trim_sweep.name(2.2e6, (1, 3)) == "2p2_r1c3"


def test_prbs15_table_lists_failures():
    result = {"opening_pct": 12.5, "bit_errors": 0, "q": 4.1, "noise_sigma": 4e-4, "input_rms_na": 7.0,
              "clean_opening_pct": 69.0, "amplitude_factor": 2.0, "code": (2, 2)}
    text = prbs15.table({"tt": {"spec": result, "whole": result}}, {"slow": "signoff sim failed"}, ["tt", "slow"])
    lines = text.splitlines()
    assert lines[2].startswith("| tt | 10 kHz to 10 MHz | 2, 2 | 12.5% | 0 | 4.10 |")
    assert "172.8 nApp" in lines[2]
    assert lines[4] == "| slow | failed: signoff sim failed | | | | | | | | | |"


def test_photodiode_shot_noise_of_the_ambient():
    # 2qI at 20 uA: 2.53 pA per root hertz
    assert prbs15.photodiode_shot_density() == pytest.approx(6.4087e-24, rel=1e-4)
    assert prbs15.photodiode_shot_density(40e-6) == pytest.approx(2 * prbs15.photodiode_shot_density())
