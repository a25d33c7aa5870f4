import subprocess

import numpy as np
import pytest

from measure import ac
from measure.rawfile import read_plot
from model import spice

CASE = spice.ROOT / "tests" / "cases" / "model_va.sp"


def run_model(folder, bias_on=1.8, hold=0, fast=0):
    if not spice.OSDI.is_file():
        pytest.fail(f"{spice.OSDI} is missing; make model builds it")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "model_va.sp"
    deck.write_text(spice.fill(CASE.read_text(), {"OSDI": spice.OSDI, "BIAS_ON": bias_on, "HOLD": hold, "FAST": fast}))
    spice.run(deck, folder)
    op = read_plot(folder / "op.raw")
    frequency, response = ac.differential(read_plot(folder / "ac.raw"))
    return op, frequency, response


@pytest.fixture(scope="module")
def running(tmp_path_factory):
    return run_model(tmp_path_factory.mktemp("running"))


def test_mid_band_transimpedance_is_rf1_plus_rf2(running):
    _, frequency, response = running
    # photocurrent into inp returns through the T-network from outn, so outp - outn
    # rises; the finite loop gain takes about 1%
    assert ac.magnitude_at(frequency, response, 100e3) == pytest.approx(40e3, rel=0.02)
    index = np.argmin(np.abs(frequency - 100e3))
    assert response[index].real > 0


def test_servo_removes_the_ambient_light(running):
    op, frequency, response = running
    offset = float(op.vector("v(outp)")[0] - op.vector("v(outn)")[0])
    assert abs(offset) < 1e-4
    # well below its crossing the servo takes most of the photocurrent
    assert ac.magnitude_at(frequency, response, 10) < 0.1 * 40e3


def test_fast_acquire_speeds_the_servo_by_kfast(running, tmp_path):
    _, frequency, response = running
    _, _, fast = run_model(tmp_path, fast=1.8)
    ratio = ac.magnitude_at(frequency, response, 10) / ac.magnitude_at(frequency, fast, 10)
    assert ratio == pytest.approx(3, rel=0.05)


def test_hold_freezes_the_servo(tmp_path):
    _, frequency, response = run_model(tmp_path, hold=1.8)
    assert ac.magnitude_at(frequency, response, 10) == pytest.approx(40e3, rel=0.02)


def test_power_down_ties_the_inputs_and_stops_the_supply(running, tmp_path):
    op, frequency, response = run_model(tmp_path, bias_on=0)
    # 20 uA of ambient returns to vpd through the 2 kOhm tie, and a little through
    # the T-network
    assert float(op.vector("v(inp)")[0] - op.vector("v(vpd)")[0]) == pytest.approx(0.038, rel=0.06)
    assert abs(float(op.vector("i(vsupply)")[0])) < 0.1 * abs(float(running[0].vector("i(vsupply)")[0]))
    assert ac.magnitude_at(frequency, response, 100e3) < 0.05 * 40e3
