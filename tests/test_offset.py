import numpy as np
import pytest
from conftest import figures, run_post
from rawwriter import write_raw

from measure.offset import state_errors

AVDD = 1.8
TIME = np.linspace(0, 50e-6, 501)


def write_case(folder, vod_end, inp=0.90, inn=0.9004, avdd=AVDD):
    # the output moves 3 mV over the run and ends at vod_end
    vod = vod_end + 3e-3 * (1 - TIME / TIME[-1])
    write_raw(folder / "offset.raw", "Transient Analysis",
              ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(avdd)"],
              [TIME, 0.95 + vod / 2, 0.95 - vod / 2, np.full_like(TIME, inp), np.full_like(TIME, inn),
               np.full_like(TIME, avdd)])


@pytest.mark.parametrize("vod_end", [0.25e-3, -0.4e-3])
def test_final_offset_of_either_sign(tmp_path, vod_end):
    write_case(tmp_path, vod_end)
    run = run_post("offset", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["vod_abs_mv"] == pytest.approx(abs(vod_end) * 1e3, rel=1e-6)


def test_servo_stuck_off_fails(tmp_path):
    # a transient operating point that left the servo off, inp near vpd, with an
    # output offset that would pass the row if it were read
    write_case(tmp_path, 0.1e-3, inp=1.74, inn=0.90)
    run = run_post("offset", tmp_path)
    assert run.returncode == 0, run.stderr
    assert "wrong state" in run.stdout
    assert figures(run.stdout)["vod_abs_mv"] == pytest.approx(840.0)
    assert figures(run.stdout)["vod_abs_mv"] > 0.6


def test_inputs_together_but_out_of_range_fail(tmp_path):
    # both inputs pulled up together: outside the window by 0.54 V
    write_case(tmp_path, 0.1e-3, inp=1.80, inn=1.80)
    run = run_post("offset", tmp_path)
    assert figures(run.stdout)["vod_abs_mv"] == pytest.approx(540.0)


@pytest.mark.parametrize("inp, inn", [(0.40, 0.90), (0.90, 0.40), (0.90, 0.93), (0.93, 0.90)])
def test_state_errors_name_each_input(inp, inn):
    errors = state_errors(inp, inn, AVDD)
    assert errors
    if abs(inp - inn) > 0.1:
        low = "inp" if inp < inn else "inn"
        assert any(error.startswith(low) for error in errors)
    else:
        # both inside the window, 30 mV apart
        assert errors == ["inp and inn 30.0 mV apart, over 20 mV"]


def test_state_of_a_working_channel_is_clean():
    assert state_errors(0.90, 0.905, AVDD) == []
    assert state_errors(0.95, 0.95, 1.9) == []


def test_missing_raw_file_fails(tmp_path):
    run = run_post("offset", tmp_path)
    assert run.returncode != 0


def test_truncated_raw_file_fails(tmp_path):
    write_case(tmp_path, 0.2e-3)
    raw = tmp_path / "offset.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    run = run_post("offset", tmp_path)
    assert run.returncode != 0


def test_inputs_just_out_of_range_still_fail(tmp_path):
    # 1 mV over the window's top still fails the row by the check's 20 mV
    write_case(tmp_path, 0.1e-3, inp=0.70 * AVDD + 1e-3, inn=0.70 * AVDD + 1e-3)
    run = run_post("offset", tmp_path)
    assert figures(run.stdout)["vod_abs_mv"] == pytest.approx(20.0)
