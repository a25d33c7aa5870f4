import numpy as np
import pytest

from model import fit
from model.fit import FitError

FREQUENCY = np.logspace(6, 7, 21)
OMEGA = 2 * np.pi * FREQUENCY
THERMAL = 0.025852


def test_series_rc_returns_known_values():
    impedance = 8.2e3 + 1 / (1j * OMEGA * 2.5e-12)
    resistance, capacitance = fit.series_rc(FREQUENCY, impedance)
    assert resistance == pytest.approx(8.2e3, rel=1e-9)
    assert capacitance == pytest.approx(2.5e-12, rel=1e-9)


def test_series_rc_rejects_an_inductive_shunt():
    with pytest.raises(FitError, match="capacitive"):
        fit.series_rc(FREQUENCY, 8.2e3 + 1j * OMEGA * 1e-6)


def test_parallel_rc_returns_known_values():
    conductance, capacitance = fit.parallel_rc(FREQUENCY, 1 / 21e3 + 1j * OMEGA * 48e-15)
    assert 1 / conductance == pytest.approx(21e3, rel=1e-9)
    assert capacitance == pytest.approx(48e-15, rel=1e-9)


def test_one_pole_takes_sign_gain_and_pole():
    frequency = np.logspace(6, 8.5, 51)
    response = -2.3e-3 / (1 + 1j * frequency / 300e6)
    gain, pole = fit.one_pole(frequency, response)
    assert gain == pytest.approx(-2.3e-3, rel=1e-9)
    assert pole == pytest.approx(300e6, rel=1e-9)


def test_one_pole_on_a_two_pole_response_finds_the_first():
    # a second pole twenty times higher moves the fitted pole by a few percent, not a factor of 2
    frequency = np.logspace(6, 8.5, 51)
    response = 1.0 / ((1 + 1j * frequency / 30e6) * (1 + 1j * frequency / 600e6))
    gain, pole = fit.one_pole(frequency, response)
    assert gain == pytest.approx(1.0, rel=0.05)
    assert pole == pytest.approx(30e6, rel=0.1)


def test_white_flicker_returns_both_parts():
    frequency = np.logspace(4, 7, 31)
    white, flicker = fit.white_flicker(frequency, 4e-17 + 5e-11 / frequency)
    assert white == pytest.approx(4e-17, rel=1e-6)
    assert flicker == pytest.approx(5e-11, rel=1e-6)


def test_white_flicker_rejects_negative_power():
    with pytest.raises(FitError):
        fit.white_flicker(FREQUENCY, np.full(FREQUENCY.size, -1e-17))


def tee_admittances(first, second, shunt):
    # short-circuit admittances of a T with arm impedances first and second and shunt
    determinant = first * second + first * shunt + second * shunt
    return (second + shunt) / determinant, -shunt / determinant, -shunt / determinant, (first + shunt) / determinant


def test_tee_recovers_unequal_arms_in_both_orders():
    first = 21e3 / (1 + 1j * OMEGA * 21e3 * 48e-15)
    second = 15e3 / (1 + 1j * OMEGA * 15e3 * 25e-15)
    shunt = 7e3 + 1 / (1j * OMEGA * 3e-12)
    for one, two in ((first, second), (second, first)):
        arm1, arm2, middle = fit.tee(*tee_admittances(one, two, shunt))
        assert np.allclose(arm1, one, rtol=1e-9)
        assert np.allclose(arm2, two, rtol=1e-9)
        assert np.allclose(middle, shunt, rtol=1e-9)


def test_nearest_zero_picks_the_closest_in_either_order():
    rf = 21e3
    # zeros at 2.9 and 3.2 MHz; 3 MHz is nearer the first in log frequency
    low = (1e3, 1 / (2 * np.pi * (1e3 + rf / 2) * 2.9e6))
    high = (1e3, 1 / (2 * np.pi * (1e3 + rf / 2) * 3.2e6))
    assert fit.nearest_zero({(0, 1): low, (1, 1): high}, rf, rf, 3e6) == (0, 1)
    assert fit.nearest_zero({(0, 1): high, (1, 1): low}, rf, rf, 3e6) == (1, 1)
    assert fit.zero_frequency(*low, rf, rf) == pytest.approx(2.9e6)


def test_nearest_zero_needs_codes():
    with pytest.raises(FitError):
        fit.nearest_zero({}, 21e3, 21e3, 3e6)


def test_sink_law_recovers_a_known_degenerated_sink():
    law = {"ispec": 2.5e-6, "vth": 0.45, "n": 1.3, "rs": 27e3}
    gate = np.linspace(0.35, 1.3, 40)
    current = fit.sink_current(gate, law["ispec"], law["vth"], law["n"], law["rs"], THERMAL)
    found = fit.sink_law(gate, current, THERMAL)
    assert found["n"] == pytest.approx(1.3, rel=0.02)
    assert found["rs"] == pytest.approx(27e3, rel=0.02)
    assert found["vth"] == pytest.approx(0.45, abs=0.01)
    again = fit.sink_current(gate, found["ispec"], found["vth"], found["n"], found["rs"], THERMAL)
    assert np.allclose(again, current, rtol=0.02)


def test_sink_current_solves_the_degeneration():
    current = fit.sink_current([1.2], 2.5e-6, 0.45, 1.3, 27e3, THERMAL)[0]
    source = current * 27e3
    channel = 2.5e-6 * np.log1p(np.exp((1.2 - source - 0.45) / (2 * 1.3 * THERMAL))) ** 2
    assert channel == pytest.approx(current, rel=1e-6)


def test_sink_law_rejects_a_falling_current():
    gate = np.linspace(0.4, 1.2, 10)
    with pytest.raises(FitError):
        fit.sink_law(gate, np.linspace(20e-6, 1e-6, 10), THERMAL)


def test_first_order_time_of_a_known_step():
    time = np.linspace(0, 30e-6, 30001)
    tau = 0.8e-6
    signal = np.where(time < 1e-6, 10e-6, 270e-6 - 260e-6 * np.exp(-(time - 1e-6) / tau))
    assert fit.first_order_time(time, signal, 1e-6) == pytest.approx(tau, rel=0.01)
    # a falling signal gives the same time
    assert fit.first_order_time(time, -signal, 1e-6) == pytest.approx(tau, rel=0.01)


def test_first_order_time_needs_a_change():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(FitError):
        fit.first_order_time(time, np.ones_like(time), 1e-6)


@pytest.mark.parametrize("frequency, values", [
    (np.array([1e6, 2e6, 3e6]), np.array([1 + 1j, np.nan, 1 + 1j])),
    (np.array([1e6, 2e6]), np.array([1 + 1j, 1 + 1j, 1 + 1j])),
    (np.array([3e6, 2e6, 1e6]), np.array([1 + 1j, 1 + 1j, 1 + 1j])),
])
def test_garbled_input_fails(frequency, values):
    with pytest.raises(FitError):
        fit.parallel_rc(frequency, values)


def test_band_needs_points():
    with pytest.raises(FitError):
        fit.band(FREQUENCY, 50e6, 60e6)
